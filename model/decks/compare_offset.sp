* extraction comparison: detector pair offset, mismatch copies of the core at DC

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vss vss 0 0
vbias bias_src 0 1.25
vref ref_src 0 1.396

* fixed code
vd0 d0 0 @D0@
vd1 d1 0 @D1@
vd2 d2 0 @D2@
vd3 d3 0 @D3@
vd4 d4 0 @D4@

* hold the sum node at its common mode and the drain at the supply, as the drain inductor does at DC
vrfin rfin 0 0.5
vdrain drain 0 {vdd}

* cores, each with its own mismatch draw, chip reference and reference resistors
@COPIES@

.control
set num_threads=1
op

* print each difference to twelve digits
* echo gives six, about 1 uV on the 0.18 V difference, so two samples could tie.
set numdgt=12
@PRINTS@
.endc
.end
