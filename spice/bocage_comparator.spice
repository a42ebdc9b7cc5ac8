* bocage comparator
.subckt bocage_comparator inp inn clk cmp clk_logic ibias vdd vss

* local rails
* Everything after the preamplifier runs between rails about 50 mV inside the
* supply, so Miller overshoot on its gates stays within 1.98 V at ff_cold.
xrail_hi vdd chi vss sky130_fd_pr__res_high_po w=0.69 l=2
xrail_bleed chi clo vss sky130_fd_pr__res_high_po w=0.35 l=44.75
xrail_lo clo vss vss sky130_fd_pr__res_high_po w=0.69 l=2
* 1.8 pF each holds a rail within about 80 mV through a decision
xrail_hi_bypass chi vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xrail_lo_bypass clo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* preamplifier tail
* Two fingers of the DAC reference's form give 10 uA from the chip reference.
* They sit on vdd, the reference's own rail, because on chi the latch's supply
* current would modulate their Vsg through a decision.
xptail0 ptail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xptail1 ptail ibias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
cwibias ibias vss 4f

* preamplifier
* The pair's inversion charge moves with every trial step and drags the
* replica's output, so the residual sets its area and current. Its well sits
* on vdd, because tied to ptail the gate-to-well capacitance coupled the two
* inputs about five times more strongly.
xpinp pa inp ptail vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=13.92 as=17.4 pd=99.48 ps=124.35
xpinn pb inn ptail vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 ad=13.92 as=17.4 pd=99.48 ps=124.35
* 100 kohm loads put the outputs between 0.36 and 0.54 V over the corners
xrla pa vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xrlb pb vss vss sky130_fd_pr__res_high_po w=0.35 l=100
cwinp inp vss 4f
cwinn inn vss 4f
* 36 fF on each input completes the detector's second filter section
xcinp inp vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcinn inn vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
cwptail ptail vss 6f
cwpa pa vss 4f
cwpb pb vss 4f

* clock input buffer
xi1n clkb clk clo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi1p clkb clk chi vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xi2n clki clkb clo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi2p clki clkb chi vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
cwclk clk vss 3f
cwclkb clkb vss 4f
cwclki clki vss 6f

* strobe driver
* clkg is low while clk is high, so it turns the tail on and the resets off
xi3n clkg clki clo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi3p clkg clki chi vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
cwclkg clkg vss 6f

* logic clock delay
xi4n dlya clkb clo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi4p dlya clkb chi vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 23 kohm and 0.1 pF set most of the delay, trimmed for the local rails
xrdly dlya dlyrc vss sky130_fd_pr__res_high_po w=0.69 l=48
xcdly dlyrc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cwdlya dlya vss 2f
cwdlyrc dlyrc vss 5f
* clears the delay node every low phase, so the delay does not depend on the
* clock history
xdlyclr dlyrc clkb clo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* equal widths put the threshold near mid-rail at the slow corners, which
* holds the delay spread to about 2:1
xi5n dlyb dlyrc clo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi5p dlyb dlyrc chi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi6n clk_logic dlyb clo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi6p clk_logic dlyb chi vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
cwdlyb dlyb vss 2f
cwclkl clk_logic vss 5f

* strongarm tail
xtail tail clkg chi vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwtail tail vss 4f

* latch input pair
* The preamplifier inverts, so xa takes pb. lvt devices, because a standard
* pfet with its gate at the preamplifier's 0.45 V barely turned on at ss_cold
* and the latch never decided.
xinp xa pb tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xinn xb pa tail vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
cwxa xa vss 4f
cwxb xb vss 4f

* cross-coupled latch
xlpa outa outb xa vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlpb outb outa xb vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xlna outa outb clo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xlnb outb outa clo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
cwouta outa vss 3f
cwoutb outb vss 3f

* reset while clk is low
xrsa outa clkg clo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsb outb clkg clo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Equalise xa and xb rather than clamp them to the rail. Clamped, they were
* kicked 0.25 V below vss by the strobe edge at ff_cold.
xeq xa clkg xb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nor sr latch, set side
* outb goes high when inp is above inn
* outa and outb drive the top devices, whose source and drain both sit at the
* rail during reset whatever the latch holds, so their gate load carries no memory
xsap1 sap outb chi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsap2 qb q sap vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsan1 qb outb clo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsan2 qb q clo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nor sr latch, reset side
xrbp1 rbp outa chi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbp2 q qb rbp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrbn1 q outa clo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbn2 q qb clo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwq q vss 2f
cwqb qb vss 2f
cwsap sap vss 4f
cwrbp rbp vss 4f

* output driver
* the idle inverter on q matches the load of the driver on qb
xon cmp qb clo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop cmp qb chi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn qidle q clo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp qidle q chi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwcmp cmp vss 5f

.ends bocage_comparator
