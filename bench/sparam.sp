* sparam bench: S-parameters of the drawn core and output network at codes 31 and 0

* supply the core and sink the chip reference
vdd vdd 0 {vdd}
vss vss 0 0
iref iref 0 10u

* bias the detector pair through 1 kohm each
vbias bias_src 0 1.25
vref ref_src 0 1.396
rbias bias_src det_bias 1k
rref ref_src det_ref 1k

* set code 31 at CMOS levels through 50 ohm
vb0 b0 0 {vdd}
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vb4 b4 0 {vdd}
rb0 b0 d0 50
rb1 b1 d1 50
rb2 b2 d2 50
rb3 b3 d3 50
rb4 b4 d4 50

* place port 1 on the sum node at its 0.5 V common mode and port 2 on the output
vport1 rfin 0 dc 0.5 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.include $ROOT/spice/bocage_core.spice
.include $ROOT/spice/bocage_match.spice

xcore rfin drain d0 d1 d2 d3 d4 iref det_bias det_ref outp outn vdd vss bocage_core
xmatch vdd drain rfout vss bocage_match

* trim the drain load for the layout margin runs, zero in the full sweeps
cdrain_trim drain 0 0

.control
set num_threads=1

* sweep code 31, then clear every bit and sweep code 0
* A save line would leave the S vectors out of the sp plot, so none is given.
* Each full sweep is followed by the band alone with 50 fF more and 50 fF
* less on the drain. A negative capacitor is only a small-signal admittance
* here, which the sp analysis takes as it is.
sp lin 991 0.1g 10g
wrdata sparam_code31.dat S_1_1 S_2_1 S_1_2 S_2_2
alter cdrain_trim = 50f
sp lin 81 2.4g 2.48g
wrdata sparam_code31_plus50.dat S_1_1 S_2_1 S_1_2 S_2_2
alter cdrain_trim = -50f
sp lin 81 2.4g 2.48g
wrdata sparam_code31_minus50.dat S_1_1 S_2_1 S_1_2 S_2_2

alter cdrain_trim = 0
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
sp lin 991 0.1g 10g
wrdata sparam_code0.dat S_1_1 S_2_1 S_1_2 S_2_2
alter cdrain_trim = 50f
sp lin 81 2.4g 2.48g
wrdata sparam_code0_plus50.dat S_1_1 S_2_1 S_1_2 S_2_2
alter cdrain_trim = -50f
sp lin 81 2.4g 2.48g
wrdata sparam_code0_minus50.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
