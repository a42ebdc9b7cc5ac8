* bocage output network
.subckt bocage_match vdd drain rfout vss

* feed the drain
* 4 nH with its Q of 8 at 2.44 GHz as a parallel 491 ohm, so no DC drop
* The tank runs at 4 nH rather than 5 nH because its larger capacitance holds
* S22 below -12 dB with 50 fF more or less on the drain at every corner.
lld vdd drain 4n
rld vdd drain 491

* shunt arm of the low-pass section
* 1.32 pF with the drain's own 0.33 pF tunes Ld and the series arm to the
* band centre.
* The Q 40 loss is a series resistor, because a parallel one would draw DC.
cshunt drain shunt_mid 1.32p
rshunt shunt_mid vss 1.24

* series arm to 50 ohm
* The inductor and the shunt arm form a low-pass L section, which takes the
* quad's 3fLO - fBB product about 21 dB further down than a high-pass one.
lseries drain series_mid 8.5n
rseries series_mid block_mid 3.26

* block the drain DC from rfout
* 3 pF is 22 ohm at 2.44 GHz, which the series inductor absorbs.
cblock block_mid block_out 3p
rblock block_out rfout 0.54

* trap the second harmonic at rfout
* One section left the second harmonic at -39.7 dBm at ff_cold, where the
* driver runs at its lowest code. The trap resonates at 4.885 GHz, between
* the two channels' second harmonics, and takes them about 24 dB lower. At
* the 50 ohm side its in-band capacitance detunes the match less than at the
* drain, so S22 keeps its margin.
ltrap rfout trap_mid 3n
ctrap trap_mid trap_low 353.8f
rtrap trap_low vss 2.30
.ends bocage_match
