* bocage comparator
.subckt bocage_comparator inp inn clk cmp clk_logic vdd vss

* clock input buffer
xi1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xi2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
cwclk clk vss 3f
cwclkb clkb vss 4f
cwclki clki vss 6f

* strobe driver
* clkg is low while clk is high, so it turns the tail on and the resets off
xi3n clkg clki vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xi3p clkg clki vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwclkg clkg vss 6f

* logic clock delay
xi4n dlya clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi4p dlya clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 28 kohm and 0.1 pF set most of the delay
xrdly dlya dlyrc vss sky130_fd_pr__res_high_po w=0.69 l=58
xcdly dlyrc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cwdlya dlya vss 2f
cwdlyrc dlyrc vss 5f
* clears the delay node every low phase, so the delay does not depend on the
* clock history
xdlyclr dlyrc clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* equal widths put the threshold near mid-rail at the slow corners, which
* holds the delay spread to about 2:1
xi5n dlyb dlyrc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi5p dlyb dlyrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi6n clk_logic dlyb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi6p clk_logic dlyb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
cwdlyb dlyb vss 2f
cwclkl clk_logic vss 5f

* strongarm tail
xtail tail clkg vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
cwtail tail vss 4f

* input pair
* lvt pfets, because a standard pfet barely conducts at 0.8 V below the
* detector's level at ss_cold; 48 um2 each for about 2 mV of offset sigma
xinp xa inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
xinn xb inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
cwinp inp vss 4f
cwinn inn vss 4f
cwxa xa vss 4f
cwxb xb vss 4f

* cross-coupled latch
xlpa outa outb xa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlpb outb outa xb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlna outa outb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xlnb outb outa vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cwouta outa vss 3f
cwoutb outb vss 3f

* reset while clk is low
xrsa outa clkg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsb outb clkg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Shorting xa to xb during reset brings both input drains down together, so
* the input devices' gate-drain charge kicks both inputs alike.
xeq xa clki xb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nor sr latch, set side
* outb goes high when inp is above inn
* outa and outb drive the top devices, whose source and drain both sit at vdd
* during reset whatever the latch holds, so their gate load carries no memory
xsap1 sap outb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsap2 qb q sap vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsan1 qb outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsan2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nor sr latch, reset side
xrbp1 rbp outa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbp2 q qb rbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbn1 q outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbn2 q qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwq q vss 2f
cwqb qb vss 2f
cwsap sap vss 4f
cwrbp rbp vss 4f

* output driver
* the idle inverter on q matches the load of the driver on qb
xon cmp qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop cmp qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn qidle q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp qidle q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwcmp cmp vss 5f

* kickback cancellation
* Each input also drives a dummy pfet whose source and drain fall as the tail
* rises, so the dummy gives back the gate charge that the input device takes.
xi7n kickd clki vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi7p kickd clki vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5 kohm stretches the dummy edge to about the input device's own
xrkick kickd kick vss sky130_fd_pr__res_high_po w=0.69 l=10
xkp kick inp kick vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xkn kick inn kick vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
cwkickd kickd vss 2f
cwkick kick vss 4f

.ends bocage_comparator
