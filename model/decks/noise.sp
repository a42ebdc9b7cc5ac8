* model run: output noise of the driver and match at one code

.include @HEADER@
.include @NETLIST@

* ngspice runs no .noise with the KLU solver that the header may select
.options sparse

vdd vdd 0 {vdd}
vss vss 0 0
iref iref 0 10u
vbias bias_src 0 1.25
vref ref_src 0 1.396
rbias bias_src det_bias 1k
rref ref_src det_ref 1k

* sum node fed from one baseband line and one switch in series
vin in 0 dc 0.5 ac 1
rsource in sum @SOURCE_OHM@

vd0 d0 0 @D0@
vd1 d1 0 @D1@
vd2 d2 0 @D2@
vd3 d3 0 @D3@
vd4 d4 0 @D4@

xcore sum drain d0 d1 d2 d3 d4 iref det_bias det_ref outp outn vdd vss bocage_core
xmatch vdd drain rfout vss bocage_match
rload rfout 0 50

.control
set num_threads=1
noise v(rfout) vin lin 1 2.405g 2.405g
setplot noise1
let density = onoise_spectrum
echo output_noise_density = $&density
.endc
.end
