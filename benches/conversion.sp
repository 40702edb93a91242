Birlo conversion gain and supply power
* ----------------------------------------------------------------------------
* conversion.sp   Conversion gain and power at -30 dBm
* ----------------------------------------------------------------------------

.include ../circuits/birlo.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* RF EMF per side is sqrt(200 * P) for a 100 ohm differential source.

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

vpd   pdin  0     0
rpd   pdin  pd    200

* ----------------------------------------------------------------------------
* Device under test and IF load
* ----------------------------------------------------------------------------

xdut  rfp rfn lop lon ifp ifn pd vdd 0 birlo
cload ifp   ifn   2p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* 30 ns of settling, then one 25 ns common period of RF, LO and IF. The gain
* reads the same from 25 ns on as from 100 ns on.
* Steps of 10 ps read the gain 0.015 dB above 5 ps steps.

.control
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(ifp) v(ifn) vsup#branch
tran 10p 55n 25n 10p
let rf  = v(rfp) - v(rfn)
let if  = v(ifp) - v(ifn)
let idd = -i(vsup)
wrdata conversion.txt rf if idd
.endc

.end
