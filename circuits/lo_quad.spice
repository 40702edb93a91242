* ----------------------------------------------------------------------------
* lo_quad.spice   LO switching quad
* ----------------------------------------------------------------------------

.subckt lo_quad gatep gaten srcp srcn outp outn vss

* switches
* 0.5 mA each at the LO crossing, Vov near 0.12 V keeps the crossing short
xm1 outp gatep srcp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm2 outn gaten srcp vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm3 outp gaten srcn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xm4 outn gatep srcn vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

.ends lo_quad
