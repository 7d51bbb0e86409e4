* tahr-gain closed-loop gain at 1 kHz
.param code=3
.include $ROOT/bench/acfix.sp
.include $ROOT/bench/acsweep.sp
.end
