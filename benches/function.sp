Birlo wake-up from power-down and conversion gain
* ----------------------------------------------------------------------------
* function.sp   Whole macro woken from power-down
* ----------------------------------------------------------------------------

.include ../circuits/birlo.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* pd is high from the start and falls at 30 ns with a 1 ns edge behind
* 200 ohm. LO and RF run throughout. The record runs 250 ns past the edge,
* so that a wake-up of 200 ns still leaves the 50 ns final window.

.param prf_dbm  = -30
.param vrf_side = {sqrt(200 * 1e-3 * pwr(10, prf_dbm / 10))}
.param frf      = 2.44e9
.param flo      = 2.40e9

vsup  vdd   0     {vdd}

vrfp  emfp  0     sin(0 {vrf_side} {frf} 0 0 0)
vrfn  emfn  0     sin(0 {vrf_side} {frf} 0 0 180)
rsrcp emfp  rfp   50
rsrcn emfn  rfn   50

vlop  lemfp 0     sin(0 0.4 {flo} 0 0 0)
vlon  lemfn 0     sin(0 0.4 {flo} 0 0 180)
rlop  lemfp lop   50
rlon  lemfn lon   50

vpd   pdin  0     pwl(0 {vdd} 29.5n {vdd} 30.5n 0)
rpd   pdin  pd    200

* ----------------------------------------------------------------------------
* Device under test and IF load
* ----------------------------------------------------------------------------

xdut  rfp rfn lop lon ifp ifn pd vdd 0 birlo
cload ifp   ifn   2p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The terminals of the quad and the gm pair are kept for the voltage stress
* figure. Steps of 15 ps read the gain 0.02 dB above 10 ps steps and
* the wake-up time the same.
* The macro is extracted flat, so an inner net is named by its whole path
* (xcore_xsig_mixp for xcore/xsig/mixp).

.control
set wr_singlescale
set wr_vecnames
save v(pd) v(rfp) v(rfn) v(ifp) v(ifn) v(xdut.xcore_xsig_mixp) v(xdut.xcore_xsig_mixn) v(xdut.gatep) v(xdut.gaten) v(xdut.xcore_xsig_srcp) v(xdut.xcore_xsig_srcn) v(xdut.xcore_xsig_xgm_gp) v(xdut.xcore_xsig_xgm_gn) v(xdut.xcore_xsig_xgm_sp) v(xdut.xcore_xsig_xgm_sn)
tran 15p 280n 0 15p
let rf  = v(rfp) - v(rfn)
let if  = v(ifp) - v(ifn)
wrdata function.txt v(pd) rf if
let gnd = 0 * time
wrdata stress.txt v(xdut.xcore_xsig_mixp) v(xdut.gatep) v(xdut.xcore_xsig_srcp) gnd v(xdut.xcore_xsig_mixn) v(xdut.gaten) v(xdut.xcore_xsig_srcp) gnd v(xdut.xcore_xsig_mixp) v(xdut.gaten) v(xdut.xcore_xsig_srcn) gnd v(xdut.xcore_xsig_mixn) v(xdut.gatep) v(xdut.xcore_xsig_srcn) gnd v(xdut.xcore_xsig_srcp) v(xdut.xcore_xsig_xgm_gp) v(xdut.xcore_xsig_xgm_sp) gnd v(xdut.xcore_xsig_srcn) v(xdut.xcore_xsig_xgm_gn) v(xdut.xcore_xsig_xgm_sn) gnd
.endc

.end
