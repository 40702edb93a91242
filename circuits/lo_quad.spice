* ----------------------------------------------------------------------------
* lo_quad.spice   LO switching quad
* ----------------------------------------------------------------------------

.subckt lo_quad gatep gaten srcp srcn outp outn vss

* switches
* 0.63 mA each at the LO crossing, Vov near 0.12 V keeps the crossing short
xm1 outp gatep srcp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xm2 outn gaten srcp vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xm3 outp gaten srcn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
xm4 outn gatep srcn vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

.ends lo_quad
