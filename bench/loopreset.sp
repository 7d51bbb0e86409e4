* tahr-gain differential loop gain in reset phase B
.param cm=0 phaseb=1
.include $ROOT/bench/loopfix.sp
.end
