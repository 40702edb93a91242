Birlo supply current in power-down
* ----------------------------------------------------------------------------
* powerdown.sp   Power-down current, pd driven and pd open
* ----------------------------------------------------------------------------

.include ../circuits/birlo.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Two macros share the LO and RF EMFs. xdut has pd driven high behind
* 200 ohm. xopen has pd left open, its node started at vdd/2 by .ic so that
* the pull-up has to bring it to the powered-down state (review R12).

.param prf_dbm  = -30
.param vrf_side = {sqrt(200 * 1e-3 * pwr(10, prf_dbm / 10))}
.param frf      = 2.44e9
.param flo      = 2.40e9

vsup  vdd   0     {vdd}
vsupo vddo  0     {vdd}

vrfp  emfp  0     sin(0 {vrf_side} {frf} 0 0 0)
vrfn  emfn  0     sin(0 {vrf_side} {frf} 0 0 180)
vlop  lemfp 0     sin(0 0.4 {flo} 0 0 0)
vlon  lemfn 0     sin(0 0.4 {flo} 0 0 180)

vpd   pdin  0     {vdd}
rpd   pdin  pd    200

* ----------------------------------------------------------------------------
* Devices under test and IF loads
* ----------------------------------------------------------------------------

rsrcp emfp  rfp   50
rsrcn emfn  rfn   50
rlop  lemfp lop   50
rlon  lemfn lon   50
xdut  rfp rfn lop lon ifp ifn pd vdd 0 birlo
cload ifp   ifn   2p

rsrcpo emfp  rfpo  50
rsrcno emfn  rfno  50
rlopo  lemfp lopo  50
rlono  lemfn lono  50
xopen  rfpo rfno lopo lono ifpo ifno pdo vddo 0 birlo
cloado ifpo  ifno  2p

.ic v(pdo) = {vdd / 2}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The current is averaged from 100 to 200 ns, once the pull-up and the
* power-down switches have settled.
* Steps of 20 ps read the currents within 0.3% of 10 ps, and the voltage
* stress 1.2 mV lower against 1.57 V of margin, at half the CPU time.
* The macro is extracted flat, so an inner net is named by its whole path
* (xcore_xsig_mixp for xcore/xsig/mixp).

.control
set wr_singlescale
set wr_vecnames
save vsup#branch vsupo#branch v(xdut.xcore_xsig_mixp) v(xdut.xcore_xsig_mixn) v(xdut.gatep) v(xdut.gaten) v(xdut.xcore_xsig_srcp) v(xdut.xcore_xsig_srcn) v(xdut.xcore_xsig_xgm_gp) v(xdut.xcore_xsig_xgm_gn) v(xdut.xcore_xsig_xgm_sp) v(xdut.xcore_xsig_xgm_sn)
tran 20p 200n 0 20p
let idd      = -i(vsup)
let idd_open = -i(vsupo)
wrdata powerdown.txt idd
wrdata powerdown_open.txt idd_open
let gnd = 0 * time
wrdata stress.txt v(xdut.xcore_xsig_mixp) v(xdut.gatep) v(xdut.xcore_xsig_srcp) gnd v(xdut.xcore_xsig_mixn) v(xdut.gaten) v(xdut.xcore_xsig_srcp) gnd v(xdut.xcore_xsig_mixp) v(xdut.gaten) v(xdut.xcore_xsig_srcn) gnd v(xdut.xcore_xsig_mixn) v(xdut.gatep) v(xdut.xcore_xsig_srcn) gnd v(xdut.xcore_xsig_srcp) v(xdut.xcore_xsig_xgm_gp) v(xdut.xcore_xsig_xgm_sp) gnd v(xdut.xcore_xsig_srcn) v(xdut.xcore_xsig_xgm_gn) v(xdut.xcore_xsig_xgm_sn) gnd
.endc

.end
