* model run: driver current against code

.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}
vss vss 0 0
vdrain vdd drain 0
vrfin rfin 0 0.5
iref iref 0 10u
vbias det_bias 0 1.25
vref det_ref 0 1.396

* code bits from one swept code
vcode code 0 0
bd0 d0 0 v = {vdd}*(floor(v(code)/1 + 0.25) - 2*floor(v(code)/2 + 0.125))
bd1 d1 0 v = {vdd}*(floor(v(code)/2 + 0.125) - 2*floor(v(code)/4 + 0.0625))
bd2 d2 0 v = {vdd}*(floor(v(code)/4 + 0.0625) - 2*floor(v(code)/8 + 0.03125))
bd3 d3 0 v = {vdd}*(floor(v(code)/8 + 0.03125) - 2*floor(v(code)/16 + 0.015625))
bd4 d4 0 v = {vdd}*(floor(v(code)/16 + 0.015625) - 2*floor(v(code)/32 + 0.0078125))

xcore rfin drain d0 d1 d2 d3 d4 iref det_bias det_ref outp outn vdd vss bocage_core

.control
set num_threads=1
dc vcode 0 31 1
let drain_current = i(vdrain)
wrdata currents.dat drain_current
.endc
.end
