* bocage bias current DAC
.subckt bocage_dac iref d0 d1 d2 d3 d4 iout vdd vss

* mirror the chip reference
* w=4 l=1 at 10 uA, the size the detectors copy from the same gate
xref iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=0.58 ps=5.16

* source the floor into iout
* 8 units for 40 uA, which is 2.0 mA at the driver
xfloor_m floor_s iref vdd vdd sky130_fd_pr__pfet_01v8 w=16.95 l=1 nf=8 ad=2.458 as=3.072 pd=2.32 ps=7.137
xfloor_c floor_x iref floor_s vdd sky130_fd_pr__pfet_01v8 w=16.95 l=0.15 nf=8 ad=2.458 as=3.072 pd=2.32 ps=7.137
* held on, it matches the drop of the bit switches
xfloor_on iout vss floor_x vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=2.32 ps=4.9

* steer bit 0, one unit of 5 uA
* l=1 to match the reference, 2.18 um in place of 2 makes up the mirror loss at tt
xb0_m b0_s iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
* The short cascode shares the iref gate. Its Vgs is about 0.4 V below that
* of the l=1 mirror, which leaves 0.26 to 0.39 V across the mirror over the corners.
xb0_c b0_x iref b0_s vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
* 1 um per unit, which drops about 0.23 V at ss_cold and code 31
xb0_out iout b0_n b0_x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xb0_dump vss b0_p b0_x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* steer bit 1, 2 units
xb1_m b1_s iref vdd vdd sky130_fd_pr__pfet_01v8 w=4.36 l=1 nf=2 ad=0.6322 as=1.264 pd=0.58 ps=5.52
xb1_c b1_x iref b1_s vdd sky130_fd_pr__pfet_01v8 w=4.36 l=0.15 nf=2 ad=0.6322 as=1.264 pd=0.58 ps=5.52
xb1_out iout b1_n b1_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16
xb1_dump vss b1_p b1_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16

* steer bit 2, 4 units
xb2_m b2_s iref vdd vdd sky130_fd_pr__pfet_01v8 w=8.72 l=1 nf=4 ad=1.264 as=1.897 pd=1.16 ps=6.1
xb2_c b2_x iref b2_s vdd sky130_fd_pr__pfet_01v8 w=8.72 l=0.15 nf=4 ad=1.264 as=1.897 pd=1.16 ps=6.1
xb2_out iout b2_n b2_x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74
xb2_dump vss b2_p b2_x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74

* steer bit 3, 8 units
xb3_m b3_s iref vdd vdd sky130_fd_pr__pfet_01v8 w=17.44 l=1 nf=8 ad=2.529 as=3.161 pd=2.32 ps=7.26
xb3_c b3_x iref b3_s vdd sky130_fd_pr__pfet_01v8 w=17.44 l=0.15 nf=8 ad=2.529 as=3.161 pd=2.32 ps=7.26
xb3_out iout b3_n b3_x vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=2.32 ps=4.9
xb3_dump vss b3_p b3_x vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=2.32 ps=4.9

* steer bit 4, 16 units
xb4_m b4_s iref vdd vdd sky130_fd_pr__pfet_01v8 w=34.88 l=1 nf=16 ad=5.058 as=5.69 pd=4.64 ps=9.58
xb4_c b4_x iref b4_s vdd sky130_fd_pr__pfet_01v8 w=34.88 l=0.15 nf=16 ad=5.058 as=5.69 pd=4.64 ps=9.58
xb4_out iout b4_n b4_x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=4.64 ps=7.22
xb4_dump vss b4_p b4_x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=4.64 ps=7.22

* drive the switches
* Minimum inverters. The first gives the iout switch its low-true drive and the
* second drives the dump switch, so a bit's current always has a path.
* They run from rails about 50 mV inside vdd and vss. Miller kick from the code
* edges and from the switch sources lifts an inverter output 20 to 90 mV past
* its rail, which at 1.98 V would put the inverter's other device past 1.98 V.
xd0_n1 b0_n d0 dlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
xd0_p1 b0_n d0 dhi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
xd0_n2 b0_p b0_n dlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
xd0_p2 b0_p b0_n dhi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
xd1_n1 b1_n d1 dlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
xd1_p1 b1_n d1 dhi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
xd1_n2 b1_p b1_n dlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
xd1_p2 b1_p b1_n dhi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
xd2_n1 b2_n d2 dlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
xd2_p1 b2_n d2 dhi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
xd2_n2 b2_p b2_n dlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
xd2_p2 b2_p b2_n dhi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
xd3_n1 b3_n d3 dlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
xd3_p1 b3_n d3 dhi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
xd3_n2 b3_p b3_n dlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
xd3_p2 b3_p b3_n dhi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
xd4_n1 b4_n d4 dlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
xd4_p1 b4_n d4 dhi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42
xd4_n2 b4_p b4_n dlo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1 ps=1
xd4_p2 b4_p b4_n dhi vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=1.42 ps=1.42

* bit driver rails
* 40 uA through the bleed drops about 50 mV on each end resistor
xrail_hi vdd dhi vss sky130_fd_pr__res_high_po w=0.69 l=2
xrail_bleed dhi dlo vss sky130_fd_pr__res_high_po w=0.35 l=44.75
xrail_lo dlo vss vss sky130_fd_pr__res_high_po w=0.69 l=2
* hold each rail to its supply through the code edges
xrail_hi_bypass dhi vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrail_lo_bypass dlo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* wire loads
cwire_iref iref vss 10f
cwire_iout iout vss 20f
.ends bocage_dac
