* tahr-gain common-mode loop gain at code 0
.param cm=1 phaseb=0
.include $ROOT/bench/loopfix.sp
.end
