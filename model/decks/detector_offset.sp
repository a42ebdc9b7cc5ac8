* model run: detector pair offset, mismatch copies at DC

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vss vss 0 0
vbias bias_src 0 1.25
vref ref_src 0 1.396

* chip reference current through the DAC's reference fingers
iref iref 0 10u
xpref0 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xpref1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* detector pairs, each with its own mismatch draw and reference resistors
@COPIES@

.control
set num_threads=1
op
@PRINTS@
.endc
.end
