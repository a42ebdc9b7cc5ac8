* model run: comparator offset, mismatch copies tracking their own trip

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vss vss 0 0
vcm cm 0 @COMMON_MODE@

* chip reference current through the DAC's reference fingers
iref iref 0 10u
xpref0 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xpref1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* 40 MHz strobe through 50 ohm, rising at 12.5 ns + k 25 ns
vclk clk_src 0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
rclk clk_src clk 50

* servo step, 2 mV for four decisions, then 0.5 mV for three and 0.2 mV
vstep step 0 pwl(0 0 10n 0 10.1n 2m 110n 2m 110.1n 0.5m 185n 0.5m 185.1n 0.2m)

* comparators, each stepping its own input difference down while CMP is high
* Each copy is fed through its own copy of the detector's output filters.
@COPIES@

.options method=gear maxord=2
.control
set num_threads=1
save @SAVES@
tran 10p @STOP@ 0 20p
@PRINTS@
.endc
.end
