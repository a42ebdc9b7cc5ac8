* corners bench on channel 26: start-up, mid code, calibration on the DC carrier, final code

.param flo=2.48g
.include $ROOT/bench/corners_run.inc
.end
