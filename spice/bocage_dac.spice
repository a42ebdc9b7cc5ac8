* bocage bias current DAC
.subckt bocage_dac iref d0 d1 d2 d3 d4 iout vdd vss

* mirror the chip reference
* w=4 l=1 at 10 uA, the size the detectors copy from the same gate
* Two separate fingers, as drawn and extracted. An nf=2 device sharing its
* diffusion gives about 10% less current per finger in the kit's model.
xref0 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xref1 iref iref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58

* source the floor into iout
* 8 units for 40 uA, which is 2.0 mA at the driver
* Every unit is its own mirror and cascode pair, as drawn in the array. The
* floor unit is drawn 2.12 wide, the nearest the 10 nm grid allows.
xfloor_m0 floor_s0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.11875 l=1 nf=1 ad=0.6144 as=0.6144 pd=2.6987 ps=2.6987
xfloor_c0 floor_x iref floor_s0 vdd sky130_fd_pr__pfet_01v8 w=2.11875 l=0.15 nf=1 ad=0.6144 as=0.6144 pd=2.6987 ps=2.6987
xfloor_m1 floor_s1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.11875 l=1 nf=1 ad=0.6144 as=0.6144 pd=2.6987 ps=2.6987
xfloor_c1 floor_x iref floor_s1 vdd sky130_fd_pr__pfet_01v8 w=2.11875 l=0.15 nf=1 ad=0.6144 as=0.6144 pd=2.6987 ps=2.6987
xfloor_m2 floor_s2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.11875 l=1 nf=1 ad=0.6144 as=0.6144 pd=2.6987 ps=2.6987
xfloor_c2 floor_x iref floor_s2 vdd sky130_fd_pr__pfet_01v8 w=2.11875 l=0.15 nf=1 ad=0.6144 as=0.6144 pd=2.6987 ps=2.6987
xfloor_m3 floor_s3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.11875 l=1 nf=1 ad=0.6144 as=0.6144 pd=2.6987 ps=2.6987
xfloor_c3 floor_x iref floor_s3 vdd sky130_fd_pr__pfet_01v8 w=2.11875 l=0.15 nf=1 ad=0.6144 as=0.6144 pd=2.6987 ps=2.6987
xfloor_m4 floor_s4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.11875 l=1 nf=1 ad=0.6144 as=0.6144 pd=2.6987 ps=2.6987
xfloor_c4 floor_x iref floor_s4 vdd sky130_fd_pr__pfet_01v8 w=2.11875 l=0.15 nf=1 ad=0.6144 as=0.6144 pd=2.6987 ps=2.6987
xfloor_m5 floor_s5 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.11875 l=1 nf=1 ad=0.6144 as=0.6144 pd=2.6987 ps=2.6987
xfloor_c5 floor_x iref floor_s5 vdd sky130_fd_pr__pfet_01v8 w=2.11875 l=0.15 nf=1 ad=0.6144 as=0.6144 pd=2.6987 ps=2.6987
xfloor_m6 floor_s6 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.11875 l=1 nf=1 ad=0.6144 as=0.6144 pd=2.6987 ps=2.6987
xfloor_c6 floor_x iref floor_s6 vdd sky130_fd_pr__pfet_01v8 w=2.11875 l=0.15 nf=1 ad=0.6144 as=0.6144 pd=2.6987 ps=2.6987
xfloor_m7 floor_s7 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.11875 l=1 nf=1 ad=0.6144 as=0.6144 pd=2.6987 ps=2.6987
xfloor_c7 floor_x iref floor_s7 vdd sky130_fd_pr__pfet_01v8 w=2.11875 l=0.15 nf=1 ad=0.6144 as=0.6144 pd=2.6987 ps=2.6987
* held on, it matches the drop of the bit switches
xfloor_on iout vss floor_x vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=2.32 ps=4.9

* steer bit 0, one unit of 5 uA
* l=1 to match the reference, 2.18 um in place of 2 makes up the mirror loss at tt
* The short cascode shares the iref gate. Its Vgs is about 0.4 V below that
* of the l=1 mirror, which leaves 0.26 to 0.39 V across the mirror over the corners.
xb0_m0 b0_s0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb0_c0 b0_x iref b0_s0 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
* 1 um per unit, which drops about 0.23 V at ss_cold and code 31
xb0_out iout b0_n b0_x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xb0_dump vss b0_p b0_x vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=1.58 ps=1.58

* steer bit 1, 2 units
xb1_m0 b1_s0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb1_c0 b1_x iref b1_s0 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb1_m1 b1_s1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb1_c1 b1_x iref b1_s1 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb1_out iout b1_n b1_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16
xb1_dump vss b1_p b1_x vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=0.58 ps=3.16

* steer bit 2, 4 units
xb2_m0 b2_s0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb2_c0 b2_x iref b2_s0 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb2_m1 b2_s1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb2_c1 b2_x iref b2_s1 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb2_m2 b2_s2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb2_c2 b2_x iref b2_s2 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb2_m3 b2_s3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb2_c3 b2_x iref b2_s3 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb2_out iout b2_n b2_x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74
xb2_dump vss b2_p b2_x vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74

* steer bit 3, 8 units
xb3_m0 b3_s0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb3_c0 b3_x iref b3_s0 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb3_m1 b3_s1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb3_c1 b3_x iref b3_s1 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb3_m2 b3_s2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb3_c2 b3_x iref b3_s2 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb3_m3 b3_s3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb3_c3 b3_x iref b3_s3 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb3_m4 b3_s4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb3_c4 b3_x iref b3_s4 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb3_m5 b3_s5 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb3_c5 b3_x iref b3_s5 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb3_m6 b3_s6 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb3_c6 b3_x iref b3_s6 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb3_m7 b3_s7 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb3_c7 b3_x iref b3_s7 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb3_out iout b3_n b3_x vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=2.32 ps=4.9
xb3_dump vss b3_p b3_x vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.45 pd=2.32 ps=4.9

* steer bit 4, 16 units
xb4_m0 b4_s0 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_c0 b4_x iref b4_s0 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_m1 b4_s1 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_c1 b4_x iref b4_s1 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_m2 b4_s2 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_c2 b4_x iref b4_s2 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_m3 b4_s3 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_c3 b4_x iref b4_s3 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_m4 b4_s4 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_c4 b4_x iref b4_s4 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_m5 b4_s5 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_c5 b4_x iref b4_s5 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_m6 b4_s6 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_c6 b4_x iref b4_s6 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_m7 b4_s7 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_c7 b4_x iref b4_s7 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_m8 b4_s8 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_c8 b4_x iref b4_s8 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_m9 b4_s9 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_c9 b4_x iref b4_s9 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_m10 b4_s10 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_c10 b4_x iref b4_s10 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_m11 b4_s11 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_c11 b4_x iref b4_s11 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_m12 b4_s12 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_c12 b4_x iref b4_s12 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_m13 b4_s13 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_c13 b4_x iref b4_s13 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_m14 b4_s14 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_c14 b4_x iref b4_s14 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_m15 b4_s15 iref vdd vdd sky130_fd_pr__pfet_01v8 w=2.18 l=1 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_c15 b4_x iref b4_s15 vdd sky130_fd_pr__pfet_01v8 w=2.18 l=0.15 nf=1 ad=0.6322 as=0.6322 pd=2.76 ps=2.76
xb4_out iout b4_n b4_x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=4.64 ps=7.22
xb4_dump vss b4_p b4_x vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.61 pd=4.64 ps=7.22

* drive the switches
* Minimum inverters. The first gives the iout switch its low-true drive and the
* second drives the dump switch, so a bit's current always has a path.
* They run from rails about 80 mV inside vdd and vss. Miller kick from the code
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
* About 55 uA through the bleed drops about 80 mV on each end resistor. The
* extracted DAC's couplings lift a bit 0 inverter 12 mV past a 60 mV rail.
xrail_hi vdd dhi vss sky130_fd_pr__res_high_po w=0.69 l=2
xrail_bleed dhi dlo vss sky130_fd_pr__res_high_po w=0.35 l=30
xrail_lo dlo vss vss sky130_fd_pr__res_high_po w=0.69 l=2
* hold each rail to its supply through the code edges
xrail_hi_bypass dhi vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xrail_lo_bypass dlo vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends bocage_dac
