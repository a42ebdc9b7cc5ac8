* extraction comparison: detector pair on a driven drain at one code

.include @HEADER@
.include @NETLIST@

.param flo=2.405g

vdd vdd 0 {vdd}
vss vss 0 0
iref iref 0 10u

* bias the detector pair through 1 kohm each
vbias bias_src 0 1.25
vref ref_src 0 1.396
rbias bias_src det_bias 1k
rref ref_src det_ref 1k

* fixed code
vd0 d0 0 @D0@
vd1 d1 0 @D1@
vd2 d2 0 @D2@
vd3 d3 0 @D3@
vd4 d4 0 @D4@

* hold the sum node at its common mode
vrfin rfin 0 0.5

* drive the drain from an ideal source
* No impedance lies between the source and the drain, so both netlists see
* exactly the same drain amplitude whatever their drain capacitance.
vdrain drain 0 sin({vdd} @AMPLITUDE@ {flo})

xcore rfin drain d0 d1 d2 d3 d4 iref det_bias det_ref outp outn vdd vss bocage_core

* tighten the tolerance on the detector's charge
* At the default reltol of 1e-3 the difference read 0.9 mV from its value at
* 1e-5 and the two netlists 0.04 mV apart at tt, so the runs are made at 1e-5.
.options method=gear maxord=2 reltol=1e-5
.control
set num_threads=1
save v(outp) v(outn)
tran 4p @STOP@ 0 4p
wrdata detector.dat v(outp) v(outn)
.endc
.end
