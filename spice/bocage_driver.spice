* bocage cascode driver
.subckt bocage_driver rfin drain ibias vdd vss

* couple the sum node to the gate
* 1.8 pF, the largest MIM drawn, gives back the gain that the low-pass output
* section takes, so ss_hot still calibrates several codes below the rail on
* channel 26. Past the gate's own capacitance each step of Cc gains less.
xcc gate rfin sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* 2 kohm against Cc and the gate, about 2.4 pF, leaves about 1 percent of a
* code step on the gate 21 ns later, at the next strobe
xrg gate ibias vss sky130_fd_pr__res_high_po w=1.41 l=7.49

* damp the gate
* 23 ohm of gate loss keeps mu above 1 at every code. Without it the input is
* almost lossless and mu falls to 0.01 near 2 GHz at code 31.
* Five 115 ohm strips in parallel, because 5.73 um is the widest drawable poly.
xrstop1 gate gate_in vss sky130_fd_pr__res_high_po w=5.73 l=0.75
xrstop2 gate gate_in vss sky130_fd_pr__res_high_po w=5.73 l=0.75
xrstop3 gate gate_in vss sky130_fd_pr__res_high_po w=5.73 l=0.75
xrstop4 gate gate_in vss sky130_fd_pr__res_high_po w=5.73 l=0.75
xrstop5 gate gate_in vss sky130_fd_pr__res_high_po w=5.73 l=0.75

* amplify
* 384/0.15 runs in moderate inversion, which gives the 3 dB of gain above the
* calibrated code at ss_hot and keeps vdsat well inside the 0.45 V node there
xin mid gate_in vss vss sky130_fd_pr__nfet_01v8 w=384 l=0.15 nf=96 ad=55.68 as=56.84 pd=27.84 ps=36.42
* as wide as the input, not four times, to hold the drain near 0.22 pF
* L of 0.2 halves the RF output conductance that 0.15 would put on the tank
xcas drain cg mid vss sky130_fd_pr__nfet_01v8 w=384 l=0.2 nf=96 ad=55.68 as=56.84 pd=27.84 ps=36.42

* mirror the DAC current, ratio 48
* two fingers of the input device's 4 um finger
xref ref_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
* replica cascode at the same ratio holds the reference drain near the mid node
xrefcas ibias cg ref_mid vss sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

* bias the cascode gate
* Seven equal 8.6 kohm segments give 6/7 of VDD at 30 uA. The ratio is above 0.75
* because this cascode is narrower than four input widths and needs more Vgs.
xrtop vdd cg vss sky130_fd_pr__res_high_po w=0.69 l=17.07
xrbot1 cg cgb1 vss sky130_fd_pr__res_high_po w=0.69 l=17.07
xrbot2 cgb1 cgb2 vss sky130_fd_pr__res_high_po w=0.69 l=17.07
xrbot3 cgb2 cgb3 vss sky130_fd_pr__res_high_po w=0.69 l=17.07
xrbot4 cgb3 cgb4 vss sky130_fd_pr__res_high_po w=0.69 l=17.07
xrbot5 cgb4 cgb5 vss sky130_fd_pr__res_high_po w=0.69 l=17.07
xrbot6 cgb5 vss vss sky130_fd_pr__res_high_po w=0.69 l=17.07

* bypass the cascode gate
* Six units go to vdd and one to vss, the divider's own 6/7, so cg follows the
* supply ramp at about 0.8 VDD (the cascode gates load the lower side) and then
* settles through the divider. A bypass to vss alone holds cg low for about 30 ns,
* the reference cascode stays off and the DAC pulls the bias node to vdd.
* Seven 0.58 pF units give the 4 pF, about 16 ohm at 2.44 GHz.
xcbtop1 cg vdd sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xcbtop2 cg vdd sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xcbtop3 cg vdd sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xcbtop4 cg vdd sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xcbtop5 cg vdd sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xcbtop6 cg vdd sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
xcbbot cg vss sky130_fd_pr__cap_mim_m3_1 w=16.9 l=16.9
.ends bocage_driver
