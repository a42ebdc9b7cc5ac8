* model run: shortened calibration on the DC carrier

.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bocage_tx.spice

.param flo=2.405g
.param tlo={1/flo}
.param tedge=25p
.param emf=0.1125

vdd vdd 0 {vdd}
vss vss 0 0

* DC carrier, I at the full differential EMF and Q at zero, each line through 50 ohm
vbbip bbip_src 0 {0.5 + emf}
vbbin bbin_src 0 {0.5 - emf}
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

* 40 MHz clock through 50 ohm, falling at 1 ns and rising at 13.6 ns + k 25 ns
vclk clk_src 0 pulse({vdd} 0 1n 100p 100p 12.4n 25n)
rclk clk_src clk 50

iref iref 0 10u
vbias bias_src 0 1.25
vref ref_src 0 1.396
rbias bias_src det_bias 1k
rref ref_src det_ref 1k

* reset released and enable raised on the first falling clock edge
* The supply and carrier start settled, so the search begins at once. The
* first strobe that decides a bit comes at 38.6 ns, when the detector has
* settled on the mid code to well within that decision's margin.
vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})

xtx bbip bbin bbqp bbqn lo0 lo90 lo180 lo270 rfout clk d0 d1 d2 d3 d4
+ cmp clk_logic iref det_bias det_ref vdd vss bocage_tx
rload rfout 0 50

.ic v(xtx.g0)={@GATE_START@*vdd} v(xtx.g90)={@GATE_START@*vdd}
+ v(xtx.g180)={@GATE_START@*vdd} v(xtx.g270)={@GATE_START@*vdd}

* start the sum node at the baseband common mode
* With every switch off in the operating point the sum node floats near 0.29 V,
* and its step to 0.5 V through the 1.8 pF Cc lifts the driver gate for about 20 ns.
.ic v(xtx.sum)=0.5 v(xtx.acgnd)=0.5

* calibration logic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p
.model cal d_cosim simulation="@ROOT@/build/bocage_cal_cosim.so" delay=200p
abridge_in [cmp en_src rst_src clk_logic] [dcmp den drst dclk] tologic
alogic [dcmp den drst dclk] [ddone dc4 dc3 dc2 dc1 dc0] cal
abridge_out [ddone dc4 dc3 dc2 dc1 dc0] [done d4 d3 d2 d1 d0] toanalog

.options method=gear maxord=2
.control
set num_threads=1
save v(rfout) v(done) v(d0) v(d1) v(d2) v(d3) v(d4)
* 6 ps steps moved the calibrated power 0.01 dB against 4 ps at tt and kept the code
tran 6p @STOP@ 0 6p
wrdata calibrate.dat v(rfout) v(done) v(d0) v(d1) v(d2) v(d3) v(d4)
.endc
.end
