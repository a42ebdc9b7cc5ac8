* bocage output network
.subckt bocage_match vdd drain rfout vss

* feed the drain
* 4 nH with its Q of 8 at 2.44 GHz as a parallel 491 ohm, so no DC drop
* The tank runs at 4 nH rather than 5 nH because its larger capacitance holds
* S22 below -12 dB with 50 fF more or less on the drain at every corner.
lld vdd drain 4n
rld vdd drain 491

* shunt arm of the low-pass section
* 1.255 pF with the drain's own 0.33 pF tunes Ld and the series arm to the
* band centre, and shows the drain about 250 ohm.
* The Q 40 loss is a series resistor, because a parallel one would draw DC.
cshunt drain shunt_mid 1.255p
rshunt shunt_mid vss 1.30

* series arm to 50 ohm
* The inductor and the shunt arm form a low-pass L section, which takes the
* second harmonic about 15 dB and the quad's 3fLO - fBB product about 21 dB
* further down than a high-pass one.
lseries drain series_mid 7.75n
rseries series_mid block_mid 2.97

* block the drain DC from rfout
* 4 pF is 16 ohm at 2.44 GHz, which the series inductor absorbs.
cblock block_mid block_out 4p
rblock block_out rfout 0.41
.ends bocage_match
