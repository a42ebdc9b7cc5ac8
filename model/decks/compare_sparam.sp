* extraction comparison: S22 of the core and output network at one code

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vss vss 0 0
iref iref 0 10u

* bias the detector pair through 1 kohm each
vbias bias_src 0 1.25
vref ref_src 0 1.396
rbias bias_src det_bias 1k
rref ref_src det_ref 1k

* set the code at CMOS levels through 50 ohm
vb0 b0 0 @D0@
vb1 b1 0 @D1@
vb2 b2 0 @D2@
vb3 b3 0 @D3@
vb4 b4 0 @D4@
rb0 b0 d0 50
rb1 b1 d1 50
rb2 b2 d2 50
rb3 b3 d3 50
rb4 b4 d4 50

* place port 1 on the sum node at its 0.5 V common mode and port 2 on the output
vport1 rfin 0 dc 0.5 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

xcore rfin drain d0 d1 d2 d3 d4 iref det_bias det_ref outp outn vdd vss bocage_core
xmatch vdd drain rfout vss bocage_match

.control
set num_threads=1
sp lin 81 2.4g 2.48g
wrdata sparam.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
