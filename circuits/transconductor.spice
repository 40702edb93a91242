* ----------------------------------------------------------------------------
* transconductor.spice   Degenerated RF transconductor
* ----------------------------------------------------------------------------

.subckt transconductor rfp rfn outp outn vrf ngm vss

* coupling
* 2 pF against 5 kohm gives 10 ns of bias settling
xccp rfp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xccn rfn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xrbp gp vrf vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrbn gn vrf vss sky130_fd_pr__res_high_po w=1.41 l=20.5

* gm pair
* 1.55 mA a side, gm about 16 mS. l=0.25 for r_o, because at ff_hot the quad
* is in triode at the LO peak and r_o then shunts R_L.
xm1  outp gp sp vss sky130_fd_pr__nfet_01v8 w=110 l=0.25 nf=10 ad=15.95 as=19.14 pd=113.9 ps=136.68
xm2  outn gn sn vss sky130_fd_pr__nfet_01v8 w=110 l=0.25 nf=10 ad=15.95 as=19.14 pd=113.9 ps=136.68

* degeneration
* 35 ohm, gm*R_S near 0.55. Set by IIP3 at ss_cold, where the constant-gm
* tail is 0.6 times typical. More would cost noise figure. The large area
* holds the kit's res_generic_po mismatch (12 %um) to 1 %, because R_S sets
* each path's gain and so the image rejection of the quadrature pair.
xrsp sp tail sky130_fd_pr__res_generic_po w=13 l=9.37
xrsn sn tail sky130_fd_pr__res_generic_po w=13 l=9.37

* tail
* 62 bias units of 50 uA, w=6 a unit for a low V_DSsat at ff_hot
xmt  tail ngm vss vss sky130_fd_pr__nfet_01v8 w=372 l=0.5 nf=62 ad=53.94 as=55.68 pd=389.98 ps=402.56

.ends transconductor
