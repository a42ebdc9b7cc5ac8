* typical bench: calibration on the 5 MHz quadrature tone, then one baseband period

.param flo=2.405g
.param tlo={1/flo}
.param tedge=25p
.param emf=0.1125
.param fbb=5meg

* supply settled from the start, since the corners bench shows the power-up
vdd vdd 0 {vdd}
vss vss 0 0

* quadrature tone for the upper sideband, -12 dBm available per channel, each line through 50 ohm
vbbip bbip_src 0 sin(0.5 {emf} {fbb} 0 0 90)
vbbin bbin_src 0 sin(0.5 {emf} {fbb} 0 0 270)
vbbqp bbqp_src 0 sin(0.5 {emf} {fbb} 0 0 180)
vbbqn bbqn_src 0 sin(0.5 {emf} {fbb} 0 0 0)
rbbip bbip_src bbip 50
rbbin bbin_src bbin 50
rbbqp bbqp_src bbqp 50
rbbqn bbqn_src bbqn 50

* four-phase 25 percent LO from time zero, each phase through 50 ohm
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

* chip reference and detector reference pair
iref iref 0 10u
vbias bias_src 0 1.25
vref ref_src 0 1.396
rbias bias_src det_bias 1k
rref ref_src det_ref 1k

* reset released and enable raised on the first falling clock edge
* The run starts from its operating point with the LO coupling caps and the sum
* node at their running charge, so the search can begin at once. The first
* strobe that decides a bit comes at 38.6 ns, after the detector has settled.
vrst rst_src 0 pwl(0 0 1n 0 1.1n {vdd})
ven en_src 0 pwl(0 0 1n 0 1.1n {vdd})

.include $ROOT/spice/bocage_core.spice
.include $ROOT/spice/bocage_tx.spice
xtx bbip bbin bbqp bbqn lo0 lo90 lo180 lo270 rfout clk d0 d1 d2 d3 d4
+ cmp clk_logic iref det_bias det_ref vdd vss bocage_tx
rload rfout 0 50

* start the switch gates and the sum node at their running charge
.ic v(xtx.g0)={0.1989*vdd} v(xtx.g90)={0.1989*vdd} v(xtx.g180)={0.1989*vdd} v(xtx.g270)={0.1989*vdd}
.ic v(xtx.sum)=0.5 v(xtx.acgnd)=0.5

* calibration logic
.model tologic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p
.model toanalog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=150p t_fall=150p
.model cal d_cosim simulation="$ROOT/build/bocage_cal_cosim.so" delay=200p
abridge_in [cmp en_src rst_src clk_logic] [dcmp den drst dclk] tologic
alogic [dcmp den drst dclk] [ddone dc4 dc3 dc2 dc1 dc0] cal
abridge_out [ddone dc4 dc3 dc2 dc1 dc0] [done d4 d3 d2 d1 d0] toanalog

.options method=gear maxord=2
.control
set num_threads=1
save v(rfout) v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(vdd) i(vdd)
* 6 ps steps moved the wanted line 0.01 dB and every other line above -60 dBm
* by at most 0.2 dB against 4 ps, and took a third less time
tran 6p 355n 0 6p
wrdata typical.dat v(rfout) v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(vdd) i(vdd)
.endc
.end
