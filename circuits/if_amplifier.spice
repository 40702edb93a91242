* ----------------------------------------------------------------------------
* if_amplifier.spice   Cherry-Hooper IF amplifier with mixer loads
* ----------------------------------------------------------------------------

.subckt if_amplifier inp inn outp outn d1p d1n fbp fbn nif vdd vss

* ----------------------------------------------------------------------------
* Mixer loads
* ----------------------------------------------------------------------------
* The MIM caps shunt the LO and 2*LO products that the quad leaves on inp and
* inn, so stage 1 is not driven into clipping by carriers it never amplifies.

xrlp   vdd  inp  vss  sky130_fd_pr__res_high_po  w=5.73 l=4.865  $ R_L 348 ohm, 1.25 mA a side, sets the gain at ss_cold against P1dB, wide for I/Q matching
xrln   vdd  inn  vss  sky130_fd_pr__res_high_po  w=5.73 l=4.865
xclp   inp  vdd       sky130_fd_pr__cap_mim_m3_1 w=8    l=8      $ ~130 fF, pole near 1.9 GHz
xcln   inn  vdd       sky130_fd_pr__cap_mim_m3_1 w=8    l=8

* ----------------------------------------------------------------------------
* Stage 1, degenerated pair
* ----------------------------------------------------------------------------

xm1p   d1p  inp  s1p  vss  sky130_fd_pr__nfet_01v8_lvt  w=96  l=0.5  nf=24 ad=13.92 as=14.5 pd=102.96 ps=107.25 $ 0.45 mA a side, 48 um2 against 1/f noise, lvt for tail1 V_DS at 1.62 V
xm1n   d1n  inn  s1n  vss  sky130_fd_pr__nfet_01v8_lvt  w=96  l=0.5  nf=24 ad=13.92 as=14.5 pd=102.96 ps=107.25
xrs1p  s1p  tail1 vss sky130_fd_pr__res_high_po  w=5.73 l=3.455  $ R_S 270 ohm, drop kept small for tail1 at ff_hot, wide for I/Q matching
xrs1n  s1n  tail1 vss sky130_fd_pr__res_high_po  w=5.73 l=3.455
xr1p   vdd  d1p  vss  sky130_fd_pr__res_high_po  w=1.41 l=4.2    $ 1.25 kohm, d1 0.1 V over outp for stage-1 V_DS at ff, 85 C, 1.98 V, res high
xr1n   vdd  d1n  vss  sky130_fd_pr__res_high_po  w=1.41 l=4.2 
xmt1   tail1 nif vss  vss  sky130_fd_pr__nfet_01v8  w=72  l=0.5  nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8  $ 18 units, 0.9 mA

* ----------------------------------------------------------------------------
* Stage 2, shunt feedback pair
* ----------------------------------------------------------------------------
* The R_F returns (fbp, fbn) leave the cell and come back to the stage-2 gates
* (d1p, d1n) through metal links in birlo_core. The stability testbench opens
* the links there, which the extracted cell cannot renumber.

xm2p   outp d1p  tail2 vss sky130_fd_pr__nfet_01v8_lvt w=64  l=0.25 nf=8  ad=9.28 as=11.6 pd=66.32 ps=82.9   $ 1.2 mA a side, g_m2 near 11 mS, lvt for tail2 V_DS at 1.62 V
xm2n   outn d1n  tail2 vss sky130_fd_pr__nfet_01v8_lvt w=64  l=0.25 nf=8  ad=9.28 as=11.6 pd=66.32 ps=82.9
xrd2p  vdd  outp vss  sky130_fd_pr__res_high_po  w=2.85 l=3.6    $ R_D2 553 ohm, 0.71 V drop at tt, set by the buffer sink margin at ss_cold
xrd2n  vdd  outn vss  sky130_fd_pr__res_high_po  w=2.85 l=3.6
xrfp   outp fbp  vss  sky130_fd_pr__res_high_po  w=2.85 l=16.35  $ R_F 2.0 kohm, sets the gain at ff, 85 C, 1.62 V, wide for I/Q matching
xrfn   outn fbn  vss  sky130_fd_pr__res_high_po  w=2.85 l=16.35
xmt2   tail2 nif vss  vss  sky130_fd_pr__nfet_01v8  w=192 l=0.5  nf=48 ad=27.84 as=29.0 pd=205.92 ps=214.5  $ 48 units, 2.4 mA, sinks the output swing at ss_cold

.ends if_amplifier
