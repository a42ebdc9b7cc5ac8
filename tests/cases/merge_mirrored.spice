* two mirrored fingers of one device and a wiring capacitor
.subckt cell d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.5 ps=4 w=1 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.7 pd=5 as=0.1 ps=1.2 w=1 l=0.15
C0 d b 1.5f
.ends cell
