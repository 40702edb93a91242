* ----------------------------------------------------------------------------
* if_amplifier.spice   Cherry-Hooper IF amplifier with mixer loads
* ----------------------------------------------------------------------------

.subckt if_amplifier inp inn outp outn d1p d1n fbp fbn nif ngm vdd vss

* ----------------------------------------------------------------------------
* Mixer loads
* ----------------------------------------------------------------------------
* The MIM caps shunt the LO and 2*LO products that the quad leaves on inp and
* inn, so stage 1 is not driven into clipping by carriers it never amplifies.

xrlp   vdd  inp  vss  sky130_fd_pr__res_high_po  w=5.73 l=3.61   $ R_L 277 ohm, low, so the IF gain and IIP3 at tt and ff_hot rest on stage 1, wide for I/Q matching
xrln   vdd  inn  vss  sky130_fd_pr__res_high_po  w=5.73 l=3.61
xclp   inp  vdd       sky130_fd_pr__cap_mim_m3_1 w=8    l=8      $ ~130 fF, pole near 1.9 GHz
xcln   inn  vdd       sky130_fd_pr__cap_mim_m3_1 w=8    l=8

* ----------------------------------------------------------------------------
* Stage 1, degenerated pair
* ----------------------------------------------------------------------------

xm1p   d1p  inp  s1p  vss  sky130_fd_pr__nfet_01v8_lvt  w=240 l=0.5  nf=24 ad=34.8 as=36.25 pd=257.4 ps=268.125 $ 0.5 mA a side, wide for a low V_GS over tail1 at ff, 85 C, 1.62 V and for noise
xm1n   d1n  inn  s1n  vss  sky130_fd_pr__nfet_01v8_lvt  w=240 l=0.5  nf=24 ad=34.8 as=36.25 pd=257.4 ps=268.125
xrs1p  s1p  tail1 vss sky130_fd_pr__res_high_po  w=5.73 l=4.16   $ R_S1 308 ohm, gm1 R_S1 near 3, so Gm1 R_F leans on resistor ratios, wide for I/Q matching
xrs1n  s1n  tail1 vss sky130_fd_pr__res_high_po  w=5.73 l=4.16
xr1p   vdd  d1p  vss  sky130_fd_pr__res_high_po  w=1.41 l=3.72   $ R_1 1.14 kohm, keeps tail2 V_DS at ff, 85 C, 1.62 V
xr1n   vdd  d1n  vss  sky130_fd_pr__res_high_po  w=1.41 l=3.72
xmt1   tail1 ngm vss  vss  sky130_fd_pr__nfet_01v8  w=120 l=0.5  nf=20 ad=17.4 as=19.14 pd=128.7 ps=141.57 $ 20 constant-gm units, 1.0 mA, so gm1 follows 1/R and the IF gain rests on resistor ratios

* ----------------------------------------------------------------------------
* Stage 2, shunt feedback pair
* ----------------------------------------------------------------------------
* The R_F returns (fbp, fbn) leave the cell and come back to the stage-2 gates
* (d1p, d1n) through metal links in birlo_core. The stability testbench opens
* the links there, which the extracted cell cannot renumber.

xm2p   outp d1p  tail2 vss sky130_fd_pr__nfet_01v8_lvt w=64  l=0.25 nf=8  ad=9.28 as=11.6 pd=66.32 ps=82.9   $ 1.0 mA a side, g_m2 near 10 mS, lvt for tail2 V_DS at 1.62 V
xm2n   outn d1n  tail2 vss sky130_fd_pr__nfet_01v8_lvt w=64  l=0.25 nf=8  ad=9.28 as=11.6 pd=66.32 ps=82.9
xrd2p  vdd  outp vss  sky130_fd_pr__res_high_po  w=2.85 l=4.685  $ R_D2 677 ohm, 0.68 V drop at tt, set by the buffer sink margin at ss_cold
xrd2n  vdd  outn vss  sky130_fd_pr__res_high_po  w=2.85 l=4.685
xrfp   outp fbp  vss  sky130_fd_pr__res_high_po  w=2.85 l=17.3   $ R_F 2.12 kohm, sets the gain at ff, 85 C, 1.62 V, wide for I/Q matching
xrfn   outn fbn  vss  sky130_fd_pr__res_high_po  w=2.85 l=17.3
xmt2   tail2 nif vss  vss  sky130_fd_pr__nfet_01v8  w=160 l=0.5  nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18 $ 40 units, 2.0 mA, sinks the output swing at ss_cold

.ends if_amplifier
