* bocage transmit front end
.subckt bocage_tx bbip bbin bbqp bbqn lo0 lo90 lo180 lo270 rfout clk d0 d1 d2 d3 d4
+ cmp clk_logic iref det_bias det_ref vdd vss

* LO gate bias and the I and Q quads
xlobias lo0 lo90 lo180 lo270 g0 g90 g180 g270 vdd vss bocage_lobias
xmixi bbip bbin g0 g180 sum acgnd vss bocage_mixer
xmixq bbqp bbqn g90 g270 sum acgnd vss bocage_mixer

* driver, DAC and detectors
xcore sum drain d0 d1 d2 d3 d4 iref det_bias det_ref detp detn vdd vss bocage_core

* lumped drain inductor and output match
xmatch vdd drain rfout vss bocage_match

* comparator and logic clock
xcmp detp detn clk cmp clk_logic iref vdd vss bocage_comparator

* estimated wiring between the blocks
cwsum sum vss 15f
cwacgnd acgnd vss 15f
cwdet detp vss 5f
cwdetn detn vss 5f

.ends bocage_tx
