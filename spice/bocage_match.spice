* bocage output network
.subckt bocage_match vdd drain rfout vss

* feed the drain
* 5 nH with its Q of 8 at 2.44 GHz as a parallel 613 ohm, so no DC drop
lld vdd drain 5n
rld vdd drain 613

* trim the tank
* 75 fF centres the tank on the extracted core's drain, which carries about
* 60 fF more than the schematic's estimate, so 50 fF either way still leaves
* S22 below -11 dB at every corner
* The Q 40 loss is a series resistor, because a parallel one would draw DC.
cshunt drain shunt_mid 75f
rshunt shunt_mid vss 14.8

* match to 50 ohm
* With Ld as its shunt arm this series capacitor is a high-pass L section that
* shows the drain about 370 ohm, and it blocks the drain DC from rfout. A ratio
* near 560 ohm leaves S22 near -10 dB for 40 fF of drain load either way.
cseries drain series_mid 503f
rseries series_mid rfout 3.24
.ends bocage_match
