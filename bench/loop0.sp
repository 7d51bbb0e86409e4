* tahr-gain differential loop gain at code 0
.param cm=0 phaseb=0
.include $ROOT/bench/loopfix.sp
.end
