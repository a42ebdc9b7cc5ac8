* bocage envelope detector pair
.subckt bocage_envdet rf det_bias det_ref ibias outp outn vdd vss

* bias mirror
* Four times the DAC reference width gives about 31 uA per side. The diode
* draws the hold charge from the drain at every LO peak, so its current is
* kept low to keep that uneven load small.
xpm nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* One diode feeds both sinks, so only the two sinks have to match.
xmn nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* main detector, input divider
* The diode's own capacitance, about 55 fF, is the divider's lower arm. 14 um on
* top puts 0.86 of the drain swing on the diode and about 55 fF on the drain.
xcmt rf na sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* About 250 ohm, so na and the hold node settle within the trial after a
* 3 dB step. The resistor carries the whole diode current, so it is drawn at
* the widest width, where its head and body mismatch give well under 0.1 mV.
xrmb det_bias na vss sky130_fd_pr__res_high_po w=5.73 l=3

* main detector, diode and hold
* W/L of 96 keeps the current peaks near weak inversion, where the slope is
* steepest. Its Vt mismatch sets most of the pair's offset, so it is a standard
* nfet, whose matching constant is 0.6 of the lvt device's. Its higher Vt is
* taken up by the references, 0.15 V above the lvt design's. A longer diode
* matches better but couples more of the RF at na onto the hold node and loads
* the drain, so the slope in dB gains nothing.
xdm na na holdp vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* 0.22 pF, larger than the current alone needs, because a smaller hold cap
* takes more LO ripple through the diode's own capacitance
xchm holdp vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xsm holdp nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* main output filter
* The comparator's input, about 0.3 pF, is the second section's capacitor.
* The filter and comparator capacitance, charged through the diode, the feed
* and both sections, sets the slow pole of a trial step. 5.3 um sections hold
* it inside the trial at ss_hot and the LO ripple at ff_cold.
xrfm holdp midm vss sky130_fd_pr__res_high_po w=0.69 l=5.3
xcgm midm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrgm midm outp vss sky130_fd_pr__res_high_po w=0.69 l=5.3

* replica detector, input divider
* the top plate sits on vss so the replica sees the main divider's load
xcrt vss nr sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrrb det_ref nr vss sky130_fd_pr__res_high_po w=5.73 l=3

* replica detector, diode and hold
xdr nr nr holdn vss sky130_fd_pr__nfet_01v8 w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xchr holdn vss sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
xsr holdn nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* replica output filter
xrfr holdn midr vss sky130_fd_pr__res_high_po w=0.69 l=5.3
xcgr midr vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrgr midr outn vss sky130_fd_pr__res_high_po w=0.69 l=5.3

.ends bocage_envdet
