* envdet bench: detector pair against drain amplitude and trial steps

.param fc=2.405g
.param a0=0.345
.param h3=0.023
.param h5=0.006
.param tlevel=50n
.param tdelay=2.5n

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

* drain amplitude steps at trial timing, in dB about a0
* level k starts at k*tlevel + tdelay, one clk_logic delay after a strobe
vdb gain_db 0 pwl(0 0 102.5n 0 102.52n -3 152.5n -3 152.52n 0 202.5n 0 202.52n 3
+ 252.5n 3 252.52n 0 302.5n 0 302.52n -1 352.5n -1 352.52n 1 402.5n 1 402.52n 0 500n 0)

* drain swing with the quad's third and fifth harmonics, through 50 ohm
bdrain drain_src 0 v = v(vdd) + a0*pow(10, v(gain_db)/20)*(sin(2*pi*fc*time)
+ + h3*sin(6*pi*fc*time + 0.7) + h5*sin(10*pi*fc*time + 1.9))
rdrain drain_src rf 50

xdet rf det_bias det_ref iref outp outn vdd vss bocage_envdet

* comparator input load, strobed at 40 MHz
vclk clk_src 0 pulse(0 {vdd} 0 100p 100p 12.4n 25n)
rclk clk_src clk 50
xcmp outp outn clk cmp clk_logic iref vdd vss bocage_comparator

.options method=gear maxord=2
.control
set num_threads=1
save v(outp) v(outn) v(rf) v(vdd)
tran 2p 500n 0 4p

let vd = v(outp) - v(outn)
let trf = 1/2.405e9

* settled level and value at the strobe for each step
let starts = vector(8)
let starts = 52.5e-9 + 50e-9*starts
let worst = 0
let settled = vector(8)
let k = 1
while k < 8
  let ts = starts[k] + 22.5e-9 - trf
  let te = starts[k] + 22.5e-9
  meas tran at_strobe avg vd from=$&ts to=$&te
  let ts = starts[k] + 47.5e-9 - trf
  let te = starts[k] + 47.5e-9
  meas tran at_end avg vd from=$&ts to=$&te
  let settled[k] = at_end
  let residual = abs(at_strobe - at_end)
  if residual > worst
    let worst = residual
  end
  let k = k + 1
end

* transfer figures, in mV
let residual_mv = worst*1000
let slope_mv_per_db = (settled[6] - settled[5])*1000/2
let vdiff_m3db_mv = settled[1]*1000
let vdiff_0db_mv = settled[7]*1000
let vdiff_p3db_mv = settled[3]*1000
let trip_db = -settled[7]*1000/slope_mv_per_db
* LO ripple over the last six LO periods before the strobe at 450 ns
* The window starts 10 ns after the comparator's reset edge, so the kick has
* decayed and what is left is the ripple that the strobe samples.
meas tran vd_max max vd from=447.5n to=449.99n
meas tran vd_min min vd from=447.5n to=449.99n
let ripple_mv = (vd_max - vd_min)*1000
let ripple_db = ripple_mv/slope_mv_per_db
meas tran rf_peak max v(rf) from=480n to=500n
meas tran vdd_mean avg v(vdd) from=480n to=500n
let drain_peak_mv = (rf_peak - vdd_mean)*1000

echo residual_mv = $&residual_mv
echo slope_mv_per_db = $&slope_mv_per_db
echo vdiff_m3db_mv = $&vdiff_m3db_mv
echo vdiff_0db_mv = $&vdiff_0db_mv
echo vdiff_p3db_mv = $&vdiff_p3db_mv
echo trip_db = $&trip_db
echo drain_peak_mv = $&drain_peak_mv
echo ripple_mv = $&ripple_mv
echo ripple_db = $&ripple_db
.endc
.end
