* corners bench body for both channels

.param tlo={1/flo}
.param tedge=25p
.param emf=0.1125

* supply ramp under reset
vdd vdd 0 pwl(0 0 5n {vdd})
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

* four-phase 25 percent LO from 10 ns, each phase through 50 ohm
vlo0 lo0_src 0 pulse(0 {vdd} {10n} {tedge} {tedge} {tlo/4 - tedge} {tlo})
vlo90 lo90_src 0 pulse(0 {vdd} {10n + tlo/4} {tedge} {tedge} {tlo/4 - tedge} {tlo})
vlo180 lo180_src 0 pulse(0 {vdd} {10n + tlo/2} {tedge} {tedge} {tlo/4 - tedge} {tlo})
vlo270 lo270_src 0 pulse(0 {vdd} {10n + 3*tlo/4} {tedge} {tedge} {tlo/4 - tedge} {tlo})
rlo0 lo0_src lo0 50
rlo90 lo90_src lo90 50
rlo180 lo180_src lo180 50
rlo270 lo270_src lo270 50

* 40 MHz clock through 50 ohm, rising at 12.5 ns + k 25 ns
vclk clk_src 0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
rclk clk_src clk 50

* chip reference and detector reference pair
iref iref 0 10u
vbias bias_src 0 1.25
vref ref_src 0 1.396
rbias bias_src det_bias 1k
rref ref_src det_ref 1k

* reset released and enable raised on falling clock edges
vrst rst_src 0 pwl(0 0 50n 0 50.1n {vdd})
ven en_src 0 pwl(0 0 100n 0 100.1n {vdd})

.include $ROOT/spice/bocage_core.spice
.include $ROOT/spice/bocage_tx.spice
xtx bbip bbin bbqp bbqn lo0 lo90 lo180 lo270 rfout clk d0 d1 d2 d3 d4
+ cmp clk_logic iref det_bias det_ref vdd vss bocage_tx
rload rfout 0 50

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
save v(rfout) v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(vdd) i(vdd) v(vss) v(clk) v(cmp) v(clk_logic)
+ v(xtx.g0) v(xtx.g90) v(xtx.g180) v(xtx.g270) v(xtx.sum) v(bbip) v(bbin) v(bbqp) v(bbqn)
+ v(xtx.detn) v(xtx.detp) v(xtx.drain) v(xtx.xcmp.clkb) v(xtx.xcmp.clki) v(xtx.xcmp.clkg)
+ v(xtx.xcmp.dlya) v(xtx.xcmp.dlyb) v(xtx.xcmp.dlyrc) v(xtx.xcmp.chi) v(xtx.xcmp.clo)
+ v(iref) v(xtx.xcmp.ptail) v(xtx.xcmp.pa) v(xtx.xcmp.pb) v(xtx.xcmp.outa)
+ v(xtx.xcmp.outb) v(xtx.xcmp.q) v(xtx.xcmp.qb) v(xtx.xcmp.qidle) v(xtx.xcmp.rbp)
+ v(xtx.xcmp.sap) v(xtx.xcmp.tail) v(xtx.xcmp.xa) v(xtx.xcmp.xb) v(xtx.xcore.bias)
+ v(xtx.xcore.xdac_b0_n) v(xtx.xcore.xdac_b0_p) v(xtx.xcore.xdac_b1_n)
+ v(xtx.xcore.xdac_b1_p) v(xtx.xcore.xdac_b2_n) v(xtx.xcore.xdac_b2_p)
+ v(xtx.xcore.xdac_b3_n) v(xtx.xcore.xdac_b3_p) v(xtx.xcore.xdac_b4_n)
+ v(xtx.xcore.xdac_b4_p) v(xtx.xcore.xdac_dhi) v(xtx.xcore.xdac_dlo)
+ v(xtx.xcore.xdriver_cg) v(xtx.xcore.xdriver_gate_in) v(xtx.xcore.xdriver_mid)
+ v(xtx.xcore.xdriver_ref_mid)
tran 4p 290n 0 4p

* peak Vgs, Vgd and Vds of each device over the whole run, from the supply ramp
* Each device is one devpeak line on its drain, gate and source nodes, and
* tests/test_corners_devices.py fails when a transistor of the listed blocks is
* missing here. Junctions are left out.
define devpeak(d, g, s) max(vecmax(abs(g - s)), max(vecmax(abs(g - d)), vecmax(abs(d - s))))
echo "block device peak_v" > device_peaks.txt

* driver devices and the mirror reference
let peak = devpeak(v(xtx.xcore.xdriver_mid), v(xtx.xcore.xdriver_gate_in), v(vss))
echo "driver xtx.xcore.xdriver_xin $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.drain), v(xtx.xcore.xdriver_cg), v(xtx.xcore.xdriver_mid))
echo "driver xtx.xcore.xdriver_xcas $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdriver_ref_mid), v(xtx.xcore.bias), v(vss))
echo "driver xtx.xcore.xdriver_xref $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.bias), v(xtx.xcore.xdriver_cg), v(xtx.xcore.xdriver_ref_mid))
echo "driver xtx.xcore.xdriver_xrefcas $&peak" >> device_peaks.txt

* DAC bit drivers
let peak = devpeak(v(xtx.xcore.xdac_b0_n), v(d0), v(xtx.xcore.xdac_dlo))
echo "bit_driver xtx.xcore.xdac_xd0_n1 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b0_n), v(d0), v(xtx.xcore.xdac_dhi))
echo "bit_driver xtx.xcore.xdac_xd0_p1 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b0_p), v(xtx.xcore.xdac_b0_n), v(xtx.xcore.xdac_dlo))
echo "bit_driver xtx.xcore.xdac_xd0_n2 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b0_p), v(xtx.xcore.xdac_b0_n), v(xtx.xcore.xdac_dhi))
echo "bit_driver xtx.xcore.xdac_xd0_p2 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b1_n), v(d1), v(xtx.xcore.xdac_dlo))
echo "bit_driver xtx.xcore.xdac_xd1_n1 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b1_n), v(d1), v(xtx.xcore.xdac_dhi))
echo "bit_driver xtx.xcore.xdac_xd1_p1 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b1_p), v(xtx.xcore.xdac_b1_n), v(xtx.xcore.xdac_dlo))
echo "bit_driver xtx.xcore.xdac_xd1_n2 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b1_p), v(xtx.xcore.xdac_b1_n), v(xtx.xcore.xdac_dhi))
echo "bit_driver xtx.xcore.xdac_xd1_p2 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b2_n), v(d2), v(xtx.xcore.xdac_dlo))
echo "bit_driver xtx.xcore.xdac_xd2_n1 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b2_n), v(d2), v(xtx.xcore.xdac_dhi))
echo "bit_driver xtx.xcore.xdac_xd2_p1 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b2_p), v(xtx.xcore.xdac_b2_n), v(xtx.xcore.xdac_dlo))
echo "bit_driver xtx.xcore.xdac_xd2_n2 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b2_p), v(xtx.xcore.xdac_b2_n), v(xtx.xcore.xdac_dhi))
echo "bit_driver xtx.xcore.xdac_xd2_p2 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b3_n), v(d3), v(xtx.xcore.xdac_dlo))
echo "bit_driver xtx.xcore.xdac_xd3_n1 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b3_n), v(d3), v(xtx.xcore.xdac_dhi))
echo "bit_driver xtx.xcore.xdac_xd3_p1 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b3_p), v(xtx.xcore.xdac_b3_n), v(xtx.xcore.xdac_dlo))
echo "bit_driver xtx.xcore.xdac_xd3_n2 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b3_p), v(xtx.xcore.xdac_b3_n), v(xtx.xcore.xdac_dhi))
echo "bit_driver xtx.xcore.xdac_xd3_p2 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b4_n), v(d4), v(xtx.xcore.xdac_dlo))
echo "bit_driver xtx.xcore.xdac_xd4_n1 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b4_n), v(d4), v(xtx.xcore.xdac_dhi))
echo "bit_driver xtx.xcore.xdac_xd4_p1 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b4_p), v(xtx.xcore.xdac_b4_n), v(xtx.xcore.xdac_dlo))
echo "bit_driver xtx.xcore.xdac_xd4_n2 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcore.xdac_b4_p), v(xtx.xcore.xdac_b4_n), v(xtx.xcore.xdac_dhi))
echo "bit_driver xtx.xcore.xdac_xd4_p2 $&peak" >> device_peaks.txt

* comparator
let peak = devpeak(v(xtx.xcmp.ptail), v(iref), v(vdd))
echo "comparator xtx.xcmp.xptail0 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.ptail), v(iref), v(vdd))
echo "comparator xtx.xcmp.xptail1 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.pa), v(xtx.detp), v(xtx.xcmp.ptail))
echo "comparator xtx.xcmp.xpinp $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.pb), v(xtx.detn), v(xtx.xcmp.ptail))
echo "comparator xtx.xcmp.xpinn $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.clkb), v(clk), v(xtx.xcmp.clo))
echo "comparator xtx.xcmp.xi1n $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.clkb), v(clk), v(xtx.xcmp.chi))
echo "comparator xtx.xcmp.xi1p $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.clki), v(xtx.xcmp.clkb), v(xtx.xcmp.clo))
echo "comparator xtx.xcmp.xi2n $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.clki), v(xtx.xcmp.clkb), v(xtx.xcmp.chi))
echo "comparator xtx.xcmp.xi2p $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.clkg), v(xtx.xcmp.clki), v(xtx.xcmp.clo))
echo "comparator xtx.xcmp.xi3n $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.clkg), v(xtx.xcmp.clki), v(xtx.xcmp.chi))
echo "comparator xtx.xcmp.xi3p $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.dlya), v(xtx.xcmp.clkb), v(xtx.xcmp.clo))
echo "comparator xtx.xcmp.xi4n $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.dlya), v(xtx.xcmp.clkb), v(xtx.xcmp.chi))
echo "comparator xtx.xcmp.xi4p $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.dlyrc), v(xtx.xcmp.clkb), v(xtx.xcmp.clo))
echo "comparator xtx.xcmp.xdlyclr $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.dlyb), v(xtx.xcmp.dlyrc), v(xtx.xcmp.clo))
echo "comparator xtx.xcmp.xi5n $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.dlyb), v(xtx.xcmp.dlyrc), v(xtx.xcmp.chi))
echo "comparator xtx.xcmp.xi5p $&peak" >> device_peaks.txt
let peak = devpeak(v(clk_logic), v(xtx.xcmp.dlyb), v(xtx.xcmp.clo))
echo "comparator xtx.xcmp.xi6n $&peak" >> device_peaks.txt
let peak = devpeak(v(clk_logic), v(xtx.xcmp.dlyb), v(xtx.xcmp.chi))
echo "comparator xtx.xcmp.xi6p $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.tail), v(xtx.xcmp.clkg), v(xtx.xcmp.chi))
echo "comparator xtx.xcmp.xtail $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.xa), v(xtx.xcmp.pb), v(xtx.xcmp.tail))
echo "comparator xtx.xcmp.xinp $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.xb), v(xtx.xcmp.pa), v(xtx.xcmp.tail))
echo "comparator xtx.xcmp.xinn $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.outa), v(xtx.xcmp.outb), v(xtx.xcmp.xa))
echo "comparator xtx.xcmp.xlpa $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.outb), v(xtx.xcmp.outa), v(xtx.xcmp.xb))
echo "comparator xtx.xcmp.xlpb $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.outa), v(xtx.xcmp.outb), v(xtx.xcmp.clo))
echo "comparator xtx.xcmp.xlna $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.outb), v(xtx.xcmp.outa), v(xtx.xcmp.clo))
echo "comparator xtx.xcmp.xlnb $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.outa), v(xtx.xcmp.clkg), v(xtx.xcmp.clo))
echo "comparator xtx.xcmp.xrsa $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.outb), v(xtx.xcmp.clkg), v(xtx.xcmp.clo))
echo "comparator xtx.xcmp.xrsb $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.xa), v(xtx.xcmp.clkg), v(xtx.xcmp.xb))
echo "comparator xtx.xcmp.xeq $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.sap), v(xtx.xcmp.outb), v(xtx.xcmp.chi))
echo "comparator xtx.xcmp.xsap1 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.qb), v(xtx.xcmp.q), v(xtx.xcmp.sap))
echo "comparator xtx.xcmp.xsap2 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.qb), v(xtx.xcmp.outb), v(xtx.xcmp.clo))
echo "comparator xtx.xcmp.xsan1 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.qb), v(xtx.xcmp.q), v(xtx.xcmp.clo))
echo "comparator xtx.xcmp.xsan2 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.rbp), v(xtx.xcmp.outa), v(xtx.xcmp.chi))
echo "comparator xtx.xcmp.xrbp1 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.q), v(xtx.xcmp.qb), v(xtx.xcmp.rbp))
echo "comparator xtx.xcmp.xrbp2 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.q), v(xtx.xcmp.outa), v(xtx.xcmp.clo))
echo "comparator xtx.xcmp.xrbn1 $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.q), v(xtx.xcmp.qb), v(xtx.xcmp.clo))
echo "comparator xtx.xcmp.xrbn2 $&peak" >> device_peaks.txt
let peak = devpeak(v(cmp), v(xtx.xcmp.qb), v(xtx.xcmp.clo))
echo "comparator xtx.xcmp.xon $&peak" >> device_peaks.txt
let peak = devpeak(v(cmp), v(xtx.xcmp.qb), v(xtx.xcmp.chi))
echo "comparator xtx.xcmp.xop $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.qidle), v(xtx.xcmp.q), v(xtx.xcmp.clo))
echo "comparator xtx.xcmp.xdn $&peak" >> device_peaks.txt
let peak = devpeak(v(xtx.xcmp.qidle), v(xtx.xcmp.q), v(xtx.xcmp.chi))
echo "comparator xtx.xcmp.xdp $&peak" >> device_peaks.txt

* mixer switch gates against the sum node and the baseband lines
let top_i = (v(xtx.g0) + v(xtx.g180) + abs(v(xtx.g0) - v(xtx.g180)))/2
let top_q = (v(xtx.g90) + v(xtx.g270) + abs(v(xtx.g90) - v(xtx.g270)))/2
let gate_top = (top_i + top_q + abs(top_i - top_q))/2
let low_i = (v(bbip) + v(bbin) - abs(v(bbip) - v(bbin)))/2
let low_q = (v(bbqp) + v(bbqn) - abs(v(bbqp) - v(bbqn)))/2
let low_bb = (low_i + low_q - abs(low_i - low_q))/2
let line_low = (low_bb + v(xtx.sum) - abs(low_bb - v(xtx.sum)))/2
let peak = vecmax(gate_top - line_low)
echo "switch mixer_gates $&peak" >> device_peaks.txt
let peak_gate_v = vecmax(gate_top)
echo peak_gate_v = $&peak_gate_v

* node between the driver devices at the final code
meas tran mid_node_v avg v(xtx.xcore.xdriver_mid) from=270n to=290n

wrdata corners.dat v(rfout) v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(vdd) i(vdd)
.endc
