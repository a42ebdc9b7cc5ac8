* corners bench: start-up, mid code, calibration on the DC carrier, final code

.param flo=2.405g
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
vbias bias_src 0 1.1
vref ref_src 0 1.304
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
save v(rfout) v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(vdd)
+ v(xtx.xcore.xdriver.gate) v(xtx.xcore.xdriver.mid) v(xtx.xcore.xdriver.cg) v(xtx.drain)
+ v(xtx.g0) v(xtx.g90) v(xtx.g180) v(xtx.g270) v(xtx.sum) v(bbip) v(bbin) v(bbqp) v(bbqn)
tran 4p 290n 0 4p

* peak device voltages over the final window
let vgs_in = v(xtx.xcore.xdriver.gate)
let vds_in = v(xtx.xcore.xdriver.mid)
let vgd_in = v(xtx.xcore.xdriver.gate) - v(xtx.xcore.xdriver.mid)
let vgs_cas = v(xtx.xcore.xdriver.cg) - v(xtx.xcore.xdriver.mid)
let vdg_cas = v(xtx.drain) - v(xtx.xcore.xdriver.cg)
let vds_cas = v(xtx.drain) - v(xtx.xcore.xdriver.mid)
meas tran peak_vgs_in max vgs_in from=270n to=290n
meas tran peak_vds_in max vds_in from=270n to=290n
meas tran peak_vgd_in max vgd_in from=270n to=290n
meas tran peak_vgs_cas max vgs_cas from=270n to=290n
meas tran peak_vdg_cas max vdg_cas from=270n to=290n
meas tran peak_vds_cas max vds_cas from=270n to=290n
let peak_driver_v = peak_vgs_in
let candidates = vector(5)
let candidates[0] = peak_vds_in
let candidates[1] = peak_vgd_in
let candidates[2] = peak_vgs_cas
let candidates[3] = peak_vdg_cas
let candidates[4] = peak_vds_cas
let k = 0
while k < 5
  if candidates[k] > peak_driver_v
    let peak_driver_v = candidates[k]
  end
  let k = k + 1
end

* switch gates against the sum node and the baseband lines
let top_i = (v(xtx.g0) + v(xtx.g180) + abs(v(xtx.g0) - v(xtx.g180)))/2
let top_q = (v(xtx.g90) + v(xtx.g270) + abs(v(xtx.g90) - v(xtx.g270)))/2
let gate_top = (top_i + top_q + abs(top_i - top_q))/2
let low_i = (v(bbip) + v(bbin) - abs(v(bbip) - v(bbin)))/2
let low_q = (v(bbqp) + v(bbqn) - abs(v(bbqp) - v(bbqn)))/2
let low_bb = (low_i + low_q - abs(low_i - low_q))/2
let line_low = (low_bb + v(xtx.sum) - abs(low_bb - v(xtx.sum)))/2
let switch_v = gate_top - line_low
meas tran peak_switch_v max switch_v from=270n to=290n
meas tran peak_gate_v max gate_top from=270n to=290n
let peak_device_v = peak_driver_v
if peak_switch_v > peak_device_v
  let peak_device_v = peak_switch_v
end

* node between the driver devices at the final code
meas tran mid_node_v avg v(xtx.xcore.xdriver.mid) from=270n to=290n

echo peak_driver_v = $&peak_driver_v
echo peak_switch_v = $&peak_switch_v
echo peak_gate_v = $&peak_gate_v
echo peak_device_v = $&peak_device_v
echo mid_node_v = $&mid_node_v

wrdata corners.dat v(rfout) v(done) v(d0) v(d1) v(d2) v(d3) v(d4) v(vdd)
.endc
.end
