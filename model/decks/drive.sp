* model run: whole path at one code

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bocage_tx.spice

.param flo=2.405g
.param tlo={1/flo}
.param tedge=25p

vdd vdd 0 {vdd}
vss vss 0 0

* baseband on I, Q at zero, each line through 50 ohm
vbbip bbip_src 0 @BBIP@
vbbin bbin_src 0 @BBIN@
vbbqp bbqp_src 0 0.5
vbbqn bbqn_src 0 0.5
rbbip bbip_src bbip 50
rbbin bbin_src bbin 50
rbbqp bbqp_src bbqp 50
rbbqn bbqn_src bbqn 50

* four-phase LO from time zero, each phase through 50 ohm
vlo0 lo0_src 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/4 - tedge} {tlo})
vlo90 lo90_src 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/4 - tedge} {tlo})
vlo180 lo180_src 0 pulse(0 {vdd} {tlo/2} {tedge} {tedge} {tlo/4 - tedge} {tlo})
vlo270 lo270_src 0 pulse(0 {vdd} {3*tlo/4} {tedge} {tedge} {tlo/4 - tedge} {tlo})
rlo0 lo0_src lo0 50
rlo90 lo90_src lo90 50
rlo180 lo180_src lo180 50
rlo270 lo270_src lo270 50

* clock held low, the comparator resetting as it does before each strobe
vclk clk 0 0

iref iref 0 10u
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

xtx bbip bbin bbqp bbqn lo0 lo90 lo180 lo270 rfout clk d0 d1 d2 d3 d4
+ cmp clk_logic iref det_bias det_ref vdd vss bocage_tx
rload rfout 0 50

* start the LO coupling caps at their running charge
* The operating point sees every LO phase low, so the switch gates start near
* 0.19 VDD, where the LO's own mean would hold them. Otherwise they take
* about 40 ns to settle through the bias divider.
.ic v(xtx.g0)={@GATE_START@*vdd} v(xtx.g90)={@GATE_START@*vdd}
+ v(xtx.g180)={@GATE_START@*vdd} v(xtx.g270)={@GATE_START@*vdd}

* start the sum node at the baseband common mode
* With every switch off in the operating point the sum node floats near 0.29 V,
* and its step to 0.5 V through the 1.8 pF Cc lifts the driver gate for about 20 ns.
.ic v(xtx.sum)=0.5 v(xtx.acgnd)=0.5
@DETECTOR_START@

.options method=gear maxord=2
.control
set num_threads=1
save v(rfout) v(xtx.drain) v(xtx.detp) v(xtx.detn) @DETECTOR_NODES@
tran 4p @STOP@ 0 4p
wrdata drive.dat v(rfout) v(xtx.drain) v(xtx.detp) v(xtx.detn)
wrdata detector.dat @DETECTOR_NODES@
.endc
.end
