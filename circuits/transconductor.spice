* ----------------------------------------------------------------------------
* transconductor.spice   Degenerated RF transconductor with termination
* ----------------------------------------------------------------------------

.subckt transconductor rfp rfn outp outn vrf ngm vss

* termination
* 270 ohm across the pins sets P1dB against noise (review R4)
xrt  rfp rfn vss sky130_fd_pr__res_high_po w=2.85 l=1.12

* coupling
* 2 pF against 5 kohm gives 10 ns of bias settling
xccp rfp gp sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xccn rfn gn sky130_fd_pr__cap_mim_m3_1 w=30 l=33
xrbp gp vrf vss sky130_fd_pr__res_high_po w=1.41 l=20.5
xrbn gn vrf vss sky130_fd_pr__res_high_po w=1.41 l=20.5

* gm pair
* 1 mA a side at Vov near 0.1 V, gm about 11 mS
xm1  outp gp sp vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.70 pd=50.32 ps=62.9
xm2  outn gn sn vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=8 ad=6.96 as=8.70 pd=50.32 ps=62.9

* degeneration
* gm*R_S near 0.9 gives Gm near 6 mS and the linear range for P1dB
xrsp sp tail sky130_fd_pr__res_generic_po w=2 l=3.2
xrsn sn tail sky130_fd_pr__res_generic_po w=2 l=3.2

* tail
* 40 bias units of 50 uA
xmt  tail ngm vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18

.ends transconductor
