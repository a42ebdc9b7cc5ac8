* bocage envelope detector pair
.subckt bocage_envdet rf det_bias det_ref ibias outp outn vdd vss

* bias mirror
* four times the DAC reference width, so 40 uA per side
xpm1 nb1 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xpm2 nb2 ibias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* long nfets keep the two sinks matched to about 1 percent
xmn1 nb1 nb1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmn2 nb2 nb2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* main detector, input divider
* 180 fF over 80 fF puts 0.4 V peak on the diode at 0.58 V peak on the drain
xcmt rf na sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcmb na vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
* 2.6 kohm keeps the bias restoring loop fast, a slower one left a 1.6 mV tail at the strobe
xrmb det_bias na vss sky130_fd_pr__res_high_po w=0.69 l=5
cwmb na vss 6f

* main detector, diode and hold
* wide lvt diode stays near weak inversion at its current peaks, which keeps tau short
xdm na na holdp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 128 fF with 40 uA settles a trial step well inside 21 ns
xchm holdp vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsm holdp nb1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
cwhm holdp vss 8f

* main output filter
* Two 2.6 kohm sections filter the hold ripple. The comparator's input, about 110 fF,
* is the second section's capacitor, so no MIM is placed there.
xrfm holdp midm vss sky130_fd_pr__res_high_po w=0.69 l=5
xcgm midm vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cwgm midm vss 4f
xrgm midm outp vss sky130_fd_pr__res_high_po w=0.69 l=5
cwom outp vss 10f

* replica detector, input divider
* the top plate sits on vss so the replica sees the main divider's load
xcrt vss nr sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcrb nr vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
xrrb det_ref nr vss sky130_fd_pr__res_high_po w=0.69 l=5
cwrb nr vss 6f

* replica detector, diode and hold
xdr nr nr holdn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xchr holdn vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
xsr holdn nb2 vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
cwhr holdn vss 8f

* replica output filter
xrfr holdn midr vss sky130_fd_pr__res_high_po w=0.69 l=5
xcgr midr vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cwgr midr vss 4f
xrgr midr outn vss sky130_fd_pr__res_high_po w=0.69 l=5
cwor outn vss 10f

* drain-side wire load
cwrf rf vss 5f

.ends bocage_envdet
