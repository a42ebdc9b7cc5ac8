* trip bench: detector pair and comparator tracking their own trip

.param fc=2.405g
.param a0=0.48
.param h3=0.023
.param h5=0.006
.param lophase=0

* supply and references
vdd vdd 0 {vdd}
vss vss 0 0
rbias det_bias bias_src 1k
vbias bias_src 0 1.25
rref det_ref ref_src 1k
vref ref_src 0 1.396

* chip reference current through the DAC's reference fingers
iref iref 0 10u
xpref0 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xpref1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* 40 MHz strobe through 50 ohm, rising at 12.5 ns + k 25 ns
vclk clk_src 0 pulse(0 {vdd} 12.5n 100p 100p 12.4n 25n)
rclk clk_src clk 50

* level servo in dB about a0
* The level steps by one step per clock, up while CMP is low and down while it
* is high, so it dithers about the trip and every decision samples it at a new
* LO phase. The step shrinks from 0.25 dB to 0.08 dB and then 0.03 dB, a span of
* about 1.2 dB each way. The last step is about as large as the LO ripple at the
* comparator input (0.025 to 0.045 dB), so the 16-decision mean below averages both.
vstep step 0 pwl(0 0 40n 0 40.1n 0.25 165n 0.25 165.1n 0.08 265n 0.08 265.1n 0.03)
blevel 0 level i = 1e-9*v(step)/25e-9*(v(cmp) > v(vdd)/2 ? -1 : 1)
clevel level 0 1n
rlevel level 0 1t

* drain swing with the quad's third and fifth harmonics, through 50 ohm
bdrain drain_src 0 v = v(vdd) + a0*pow(10, v(level)/20)*(sin(2*pi*fc*time + lophase)
+ + h3*sin(6*pi*fc*time + 3*lophase + 0.7) + h5*sin(10*pi*fc*time + 5*lophase + 1.9))
rdrain drain_src rf 50

* output network and load on the driven drain
xmatch vdd rf rfout vss bocage_match
rload rfout 0 50

xdet rf det_bias det_ref iref outp outn vdd vss bocage_envdet
xcmp outp outn clk cmp clk_logic iref vdd vss bocage_comparator

.options method=gear maxord=2
.control
set num_threads=1
save v(rf) v(rfout) v(drain_src) v(level) v(vdd) v(xcmp.pa) v(xcmp.pb) v(xcmp.ptail)
tran 4p 690n 0 8p

* mean level over the last 16 decisions, two turns of the strobe phase
let trip_level = 0
let k = 0
while k < 16
  let ts = 312.5e-9 + 25e-9*k
  meas tran level_at find v(level) at=$&ts
  let trip_level = trip_level + level_at/16
  let k = k + 1
end

* fundamental amplitudes over 48 whole LO periods
let wt = 2*pi*2.405e9*time
let src_i = (v(drain_src) - v(vdd))*cos(wt)
let src_q = (v(drain_src) - v(vdd))*sin(wt)
let rf_i = (v(rf) - v(vdd))*cos(wt)
let rf_q = (v(rf) - v(vdd))*sin(wt)
let out_i = v(rfout)*cos(wt)
let out_q = v(rfout)*sin(wt)
let tw = 48/2.405e9
let t1 = 690e-9 - tw
meas tran si integ src_i from=$&t1 to=690n
meas tran sq integ src_q from=$&t1 to=690n
meas tran ri integ rf_i from=$&t1 to=690n
meas tran rq integ rf_q from=$&t1 to=690n
meas tran oi integ out_i from=$&t1 to=690n
meas tran oq integ out_q from=$&t1 to=690n
meas tran level_end avg v(level) from=$&t1 to=690n
let src_amp = 2/tw*sqrt(si^2 + sq^2)
let rf_amp = 2/tw*sqrt(ri^2 + rq^2)
let out_amp = 2/tw*sqrt(oi^2 + oq^2)

* trip at the drain and at rfout
* trip_db is taken about this bench's design trip of 0.34 V of drain amplitude,
* which lies amid the corners' trips. Only its spread over samples is judged.
let drain_gain = rf_amp/(0.48*10^(level_end/20))
let match_gain = out_amp/rf_amp
let trip_drain = 0.48*10^(trip_level/20)*drain_gain
let trip_drain_mv = trip_drain*1000
let trip_db = 20*log10(trip_drain/0.34)
let trip_dbm = 10*log10((trip_drain*match_gain)^2/100/1e-3)
* preamplifier common mode and tail headroom over the same window
meas tran pa_mean avg v(xcmp.pa) from=$&t1 to=690n
meas tran pb_mean avg v(xcmp.pb) from=$&t1 to=690n
meas tran ptail_mean avg v(xcmp.ptail) from=$&t1 to=690n
meas tran vdd_mean avg v(vdd) from=$&t1 to=690n
let preamp_cm_v = (pa_mean + pb_mean)/2
let preamp_tail_vsd_v = vdd_mean - ptail_mean

echo trip_level_db = $&trip_level
echo drain_gain = $&drain_gain
echo match_gain = $&match_gain
echo trip_drain_mv = $&trip_drain_mv
echo trip_db = $&trip_db
echo trip_dbm = $&trip_dbm
echo preamp_cm_v = $&preamp_cm_v
echo preamp_tail_vsd_v = $&preamp_tail_vsd_v
.endc
.end
