* bocage envelope detector pair
.subckt bocage_envdet rf det_bias det_ref ibias outp outn vdd vss

* bias mirror
* six times the DAC reference width, so 60 uA per side
xpm nb ibias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* One diode feeds both sinks, so only the two sinks have to match. They run at
* about 0.5 V overdrive for about 1 percent current match.
xmn nb nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* main detector, input divider
* The diode's own capacitance, about 55 fF, is the divider's lower arm. 14 um on
* top puts 0.86 of the drain swing on the diode and about 55 fF on the drain.
xcmt rf na sky130_fd_pr__cap_mim_m3_1 w=14 l=14
* a short feed restores na quickly after a trial step, 2.6 kohm left a 5 mV tail
xrmb det_bias na vss sky130_fd_pr__res_high_po w=0.69 l=1

* main detector, diode and hold
* 24 um2 of lvt diode, and W/L of 96 to
* keep its current peaks near weak inversion, where the slope is steepest
xdm na na holdp vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
* 0.18 pF and 60 uA settle a 3 dB trial step to 1 mV in 21 ns
xchm holdp vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xsm holdp nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* main output filter
* The comparator's input, about 0.3 pF, is the second section's capacitor.
* 6.2 um sections hold the LO ripple and the trial-step residual with about
* the same margin at the 22 mV/dB slope of the low-pass network's drain swing.
xrfm holdp midm vss sky130_fd_pr__res_high_po w=0.69 l=6.2
xcgm midm vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrgm midm outp vss sky130_fd_pr__res_high_po w=0.69 l=6.2

* replica detector, input divider
* the top plate sits on vss so the replica sees the main divider's load
xcrt vss nr sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xrrb det_ref nr vss sky130_fd_pr__res_high_po w=0.69 l=1

* replica detector, diode and hold
xdr nr nr holdn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xchr holdn vss sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xsr holdn nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* replica output filter
xrfr holdn midr vss sky130_fd_pr__res_high_po w=0.69 l=6.2
xcgr midr vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrgr midr outn vss sky130_fd_pr__res_high_po w=0.69 l=6.2

.ends bocage_envdet
