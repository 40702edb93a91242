* ----------------------------------------------------------------------------
* if_amplifier.spice   Cherry-Hooper IF amplifier with mixer loads
* ----------------------------------------------------------------------------

.subckt if_amplifier inp inn outp outn nif vdd vss

* ----------------------------------------------------------------------------
* Mixer loads
* ----------------------------------------------------------------------------
* The MIM caps shunt the LO and 2*LO products that the quad leaves on inp and
* inn, so stage 1 is not driven into clipping by carriers it never amplifies.

xrlp   vdd  inp  vss  sky130_fd_pr__res_high_po  w=2.85 l=2.3    $ R_L 405 ohm, 1.25 mA a side
xrln   vdd  inn  vss  sky130_fd_pr__res_high_po  w=2.85 l=2.3
xclp   inp  vdd       sky130_fd_pr__cap_mim_m3_1 w=8    l=8      $ ~130 fF, pole near 1.9 GHz
xcln   inn  vdd       sky130_fd_pr__cap_mim_m3_1 w=8    l=8

* ----------------------------------------------------------------------------
* Stage 1, degenerated pair
* ----------------------------------------------------------------------------

xm1p   d1p  inp  s1p  vss  sky130_fd_pr__nfet_01v8  w=96  l=0.5  nf=24 ad=13.92 as=14.5 pd=102.96 ps=107.25 $ 0.45 mA a side, 48 um2 against 1/f noise
xm1n   d1n  inn  s1n  vss  sky130_fd_pr__nfet_01v8  w=96  l=0.5  nf=24 ad=13.92 as=14.5 pd=102.96 ps=107.25
xrs1p  s1p  tail1 vss sky130_fd_pr__res_high_po  w=2.85 l=1.1    $ R_S 270 ohm, drop kept small for tail1 at ff_hot
xrs1n  s1n  tail1 vss sky130_fd_pr__res_high_po  w=2.85 l=1.1
xr1p   vdd  d1p  vss  sky130_fd_pr__res_high_po  w=1    l=3.35   $ 1.47 kohm, d1 level with outp
xr1n   vdd  d1n  vss  sky130_fd_pr__res_high_po  w=1    l=3.35
xmt1   tail1 nif vss  vss  sky130_fd_pr__nfet_01v8  w=72  l=0.5  nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8  $ 18 units, 0.9 mA

* ----------------------------------------------------------------------------
* Stage 2, shunt feedback pair
* ----------------------------------------------------------------------------
* The R_F returns reach the stage-2 gates through short metal-1 links
* (rwfp, rwfn). The stability testbench opens them to break the loop, so they
* must stay as named here.

xm2p   outp d1p  tail2 vss sky130_fd_pr__nfet_01v8 w=64  l=0.25 nf=8  ad=9.28 as=11.6 pd=66.32 ps=82.9   $ 1 mA a side, g_m2 near 11 mS, l=0.25 for r_o
xm2n   outn d1n  tail2 vss sky130_fd_pr__nfet_01v8 w=64  l=0.25 nf=8  ad=9.28 as=11.6 pd=66.32 ps=82.9
xrd2p  vdd  outp vss  sky130_fd_pr__res_high_po  w=2.85 l=4.15   $ R_D2 616 ohm, 0.62 V drop at tt
xrd2n  vdd  outn vss  sky130_fd_pr__res_high_po  w=2.85 l=4.15
xrfp   outp fbp  vss  sky130_fd_pr__res_high_po  w=1    l=3.6    $ R_F 1.55 kohm, loop gain near 2.3
xrfn   outn fbn  vss  sky130_fd_pr__res_high_po  w=1    l=3.6
rwfp   fbp  d1p  sky130_fd_pr__res_generic_m1 w=0.5 l=2
rwfn   fbn  d1n  sky130_fd_pr__res_generic_m1 w=0.5 l=2
xmt2   tail2 nif vss  vss  sky130_fd_pr__nfet_01v8  w=160 l=0.5  nf=40 ad=23.2 as=24.4 pd=171.6 ps=180.2  $ 40 units, 2.0 mA

* ----------------------------------------------------------------------------
* Wire load estimates
* ----------------------------------------------------------------------------

cw_inp   inp   vss  8f
cw_inn   inn   vss  8f
cw_d1p   d1p   vss  4f
cw_d1n   d1n   vss  4f
cw_outp  outp  vss  10f
cw_outn  outn  vss  10f

.ends if_amplifier
