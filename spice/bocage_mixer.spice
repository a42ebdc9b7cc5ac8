* bocage mixer quad

.subckt bocage_mixer bbp bbn glo_p glo_n outp outn vss

* switch baseband onto the outputs
* 28 um puts the sum node near 0.84 of the line EMF at tt and 0.79 at ss_hot.
* The outputs take the inner diffusions of the four fingers, which keeps the sum node light.
xpp outp glo_p bbp vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xpn outn glo_p bbn vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xnp outp glo_n bbn vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74
xnn outn glo_n bbp vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=4 ad=4.06 as=6.09 pd=29.16 ps=43.74

* ground the second output
* 66 fF is half of the 0.13 pF driver input, so the tied outn of both quads loads like outp.
xcac outn vss sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6

* add wire loads
cw_outp outp vss 4f
cw_outn outn vss 4f
cw_bbp bbp vss 3f
cw_bbn bbn vss 3f
cw_glo_p glo_p vss 2f
cw_glo_n glo_n vss 2f

.ends bocage_mixer
