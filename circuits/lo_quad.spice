* ----------------------------------------------------------------------------
* lo_quad.spice   LO switching quad
* ----------------------------------------------------------------------------

.subckt lo_quad gatep gaten srcp srcn outp outn vss

* switches
* 0.63 mA each at the LO crossing. Wide for a low Vov, because the 0.37 V
* LO at the gates must still commutate 2 mA a side at ff_hot. Low-threshold
* devices let vlo sit 0.15 V lower, which keeps the vlo replica saturated and
* the gm pair's V_DS at ff, 85 C and 1.62 V.
xm1 outp gatep srcp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=41.8 ps=50.16
xm2 outn gaten srcp vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=41.8 ps=50.16
xm3 outp gaten srcn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=41.8 ps=50.16
xm4 outn gatep srcn vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=10 ad=5.8 as=6.96 pd=41.8 ps=50.16

.ends lo_quad
