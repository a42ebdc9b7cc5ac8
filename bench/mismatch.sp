* mismatch bench: mixers, DAC and driver at the typical code, 25 MHz tone

.param flo=2.425g
.param tlo={1/flo}
.param tedge=25p
.param emf=0.1125
.param fbb=25meg

vdd vdd 0 {vdd}
vss vss 0 0

* quadrature tone for the upper sideband, each line through 50 ohm
vbbip bbip_src 0 sin(0.5 {emf} {fbb} 0 0 90)
vbbin bbin_src 0 sin(0.5 {emf} {fbb} 0 0 270)
vbbqp bbqp_src 0 sin(0.5 {emf} {fbb} 0 0 180)
vbbqn bbqn_src 0 sin(0.5 {emf} {fbb} 0 0 0)
rbbip bbip_src bbip 50
rbbin bbin_src bbin 50
rbbqp bbqp_src bbqp 50
rbbqn bbqn_src bbqn 50

* four-phase 25 percent LO, each phase through 50 ohm
* Each phase sits at its mean in the operating point and steps onto the pulse at 0 ns,
* so the coupling caps start charged and the 40 ns window sees no bias settling.
vlo0 lo0_pulse 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/4 - tedge} {tlo})
vlo90 lo90_pulse 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/4 - tedge} {tlo})
vlo180 lo180_pulse 0 pulse(0 {vdd} {tlo/2} {tedge} {tedge} {tlo/4 - tedge} {tlo})
vlo270 lo270_pulse 0 pulse(0 {vdd} {3*tlo/4} {tedge} {tedge} {tlo/4 - tedge} {tlo})
vmean0 lo0_src lo0_pulse pwl(0 {vdd/4} {tedge} 0)
vmean90 lo90_src lo90_pulse pwl(0 {vdd/4} {tlo/4} {vdd/4} {tlo/4 + tedge} 0)
vmean180 lo180_src lo180_pulse pwl(0 {vdd/4} {tlo/2} {vdd/4} {tlo/2 + tedge} 0)
vmean270 lo270_src lo270_pulse pwl(0 {vdd/4} {3*tlo/4} {vdd/4} {3*tlo/4 + tedge} 0)
rlo0 lo0_src lo0 50
rlo90 lo90_src lo90 50
rlo180 lo180_src lo180 50
rlo270 lo270_src lo270 50

* typical code from CMOS levels through the bit drivers
* code 12, where the corners bench calibrates at tt
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 0

iref iref 0 10u
vbias bias_src 0 1.25
vref ref_src 0 1.396
rbias bias_src det_bias 1k
rref ref_src det_ref 1k

* front end without the comparator
.include $ROOT/spice/bocage_core.spice
xlobias lo0 lo90 lo180 lo270 g0 g90 g180 g270 vdd vss bocage_lobias
xmixi bbip bbin g0 g180 sum acgnd vss bocage_mixer
xmixq bbqp bbqn g90 g270 sum acgnd vss bocage_mixer
xcore sum drain d0 d1 d2 d3 d4 iref det_bias det_ref detp detn vdd vss bocage_core
xmatch vdd drain rfout vss bocage_match
rload rfout 0 50

.options method=gear maxord=2
.control
set num_threads=1
save v(rfout)
tran 4p 60n 0 4p
wrdata mismatch.dat v(rfout)
.endc
.end
