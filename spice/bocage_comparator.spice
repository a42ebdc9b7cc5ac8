* bocage comparator
.subckt bocage_comparator inp inn clk cmp clk_logic vdd vss

* clock input buffer
* drives four gates, about 25 fF
xi1n clkb clk vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi1p clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* drives the tail and two reset gates, about 25 fF
xi2n clki clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi2p clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
cwclk clk vss 3f
cwclkb clkb vss 4f
cwclki clki vss 8f

* logic clock delay
* strong driver keeps the poly resistor in charge of the delay
xi3n dlya clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi3p dlya clkb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* 28 kohm and 0.1 pF set 2.3 ns of the 2.5 ns at tt
xrdly dlya dlyrc vss sky130_fd_pr__res_high_po w=0.69 l=58
xcdly dlyrc vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cwdlya dlya vss 2f
cwdlyrc dlyrc vss 5f
* clears the delay node every low phase, so the delay does not depend on the
* clock history
xdlyclr dlyrc clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* equal widths put the threshold near mid-rail at the slow corners, which
* holds the delay spread to about 2:1
xi4n dlyb dlyrc vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi4p dlyb dlyrc vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* drives the logic clock net
xi5n clk_logic dlyb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xi5p clk_logic dlyb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
cwdlyb dlyb vss 2f
cwclkl clk_logic vss 5f

* strongarm tail
* wide enough to pull the tail under 10 mV within 0.2 ns of the edge
xtail tail clki vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cwtail tail vss 4f

* input pair
* area for 1.6 mV offset sigma, width for speed at 0.75 V common mode
xinp xa inp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
xinn xb inn tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=8 ad=3.48 as=4.35 pd=26.32 ps=32.9
cwinp inp vss 4f
cwinn inn vss 4f
cwxa xa vss 4f
cwxb xb vss 4f

* cross-coupled latch
* small devices keep the output nodes light
xlna outa outb xa vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xlnb outb outa xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
xlpa outa outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlpb outb outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwouta outa vss 3f
cwoutb outb vss 3f

* precharge while clk is low
* xa and xb are left to charge through the latch devices. Resetting them to vdd
* adds a slow first phase at 0.75 V common mode and costs 0.5 to 0.9 ns.
* minimum width, because their gate charge lifts outa and outb above vdd at the strobe
xrsa outa clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrsb outb clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nand sr latch, set side
* minimum devices, the latch drives only its own pair and one inverter
* outa and outb drive the bottom devices, whose source and drain both sit at vss
* during precharge whatever the latch holds, so their gate load carries no memory
xsan1 q qb san vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsan2 san outa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsap1 q outa vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsap2 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nand sr latch, reset side
xrbn1 qb q rbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbn2 rbn outb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbp1 qb outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbp2 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwq q vss 2f
cwqb qb vss 2f
* san and rbn float while their stack is off, so give them some capacitance
* against the coupling from outa and outb
cwsan san vss 4f
cwrbn rbn vss 4f

* output driver
* sized for one logic input and about 20 fF of wire
* the idle inverter on q matches the load of the driver on qb
xon cmp qb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xop cmp qb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn qidle q vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp qidle q vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwcmp cmp vss 5f

* kickback cancellation
* Each input also drives a dummy nfet whose source and drain follow clk, so the
* dummy gives back gate charge while the input device takes it, and the reverse.
* About half the width and twice the length of the input device match both the
* overlap and the channel charge. Without them the hold caps sit about 6 mV high
* at the next strobe.
* small driver, the resistor sets the edge
xi6n kickd clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi6p kickd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 5 kohm stretches the dummy edge to about the input device's own, which keeps
* the hold cap ripple near 3 mV
xrkick kickd kick vss sky130_fd_pr__res_high_po w=0.69 l=10
xkp kick inp kick vss sky130_fd_pr__nfet_01v8 w=10.5 l=1 nf=4 ad=1.523 as=2.284 pd=11.66 ps=17.49
xkn kick inn kick vss sky130_fd_pr__nfet_01v8 w=10.5 l=1 nf=4 ad=1.523 as=2.284 pd=11.66 ps=17.49
cwkickd kickd vss 2f
cwkick kick vss 4f

.ends bocage_comparator
