* bocage LO gate bias

.subckt bocage_lobias lo0 lo90 lo180 lo270 g0 g90 g180 g270 vdd vss

* divide the supply
* Seven of eighteen like units to vss put the gates at 0.39 VDD.
* The ratio leaves the gate peak near 1.92 V at 1.98 V, below the 1.98 V device limit.
* The divider draws about 36 uA so that its 12 kohm Thevenin resistance recharges the
* four coupling caps within about 16 ns when the LO starts, well before calibration.
xrt1 vdd nt1 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrt2 nt1 nt2 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrt3 nt2 nt3 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrt4 nt3 nt4 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrt5 nt4 nt5 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrt6 nt5 nt6 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrt7 nt6 nt7 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrt8 nt7 nt8 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrt9 nt8 nt9 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrt10 nt9 nt10 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrt11 nt10 vbias vss sky130_fd_pr__res_high_po w=0.35 l=2
xrb1 vbias nb1 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrb2 nb1 nb2 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrb3 nb2 nb3 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrb4 nb3 nb4 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrb5 nb4 nb5 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrb6 nb5 nb6 vss sky130_fd_pr__res_high_po w=0.35 l=2
xrb7 nb6 vss vss sky130_fd_pr__res_high_po w=0.35 l=2

* bypass the bias node
xcbp vbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* feed the gates
* About 19 kohm each, still 80 times the coupling cap's reactance at the LO.
xr0 vbias g0 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr90 vbias g90 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr180 vbias g180 vss sky130_fd_pr__res_high_po w=0.35 l=20
xr270 vbias g270 vss sky130_fd_pr__res_high_po w=0.35 l=20

* couple the LO phases
* 280 fF against two 28 um switch gates gives a gate swing of about 0.8 VDD.
* The bottom plate faces the 50 ohm LO line, where its parasitic does no harm.
xc0 g0 lo0 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
xc90 g90 lo90 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
xc180 g180 lo180 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7
xc270 g270 lo270 sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7

* add wire loads
* The LO wire loads include the bottom plates of the coupling caps.
cw_lo0 lo0 vss 8f
cw_lo90 lo90 vss 8f
cw_lo180 lo180 vss 8f
cw_lo270 lo270 vss 8f
cw_g0 g0 vss 3f
cw_g90 g90 vss 3f
cw_g180 g180 vss 3f
cw_g270 g270 vss 3f
cw_vbias vbias vss 2f

.ends bocage_lobias
