* corners bench on channel 11: start-up, mid code, calibration on the DC carrier, final code

.param flo=2.405g
.include $ROOT/bench/corners_run.inc
.end
