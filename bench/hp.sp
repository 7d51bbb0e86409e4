* tahr-gain high-pass corner at 18 dB
.param code=3
.include $ROOT/bench/acfix.sp
.include $ROOT/bench/acsweep.sp
.end
