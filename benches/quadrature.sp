Birlo quadrature pair gain and phase balance
* ----------------------------------------------------------------------------
* quadrature.sp   I/Q gain and phase balance at -30 dBm
* ----------------------------------------------------------------------------

.include ../circuits/birlo_iq.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* RF EMF per side is sqrt(200 * P) for a 100 ohm differential source.

.param prf_dbm  = -30
.param vrf_side = {sqrt(200 * 1e-3 * pwr(10, prf_dbm / 10))}
.param frf      = 2.44e9
.param flo      = 2.40e9

vsup   vdd    0      {vdd}

vrfp   emfp   0      sin(0 {vrf_side} {frf} 0 0 0)
vrfn   emfn   0      sin(0 {vrf_side} {frf} 0 0 180)
rsrcp  emfp   rfp    50
rsrcn  emfn   rfn    50

* LO, I at 0 and Q at 90 degrees
vloip  liemfp 0      sin(0 0.4 {flo} 0 0 0)
vloin  liemfn 0      sin(0 0.4 {flo} 0 0 180)
rloip  liemfp loip   50
rloin  liemfn loin   50

* Q leads I by 90 degrees through a delayed start, 3/4 and 1/4 of an LO
* period, so that the operating point holds no LO offset on the Q side.
vloqp  lqemfp 0      sin(0 0.4 {flo} {0.75 / flo} 0 0)
vloqn  lqemfn 0      sin(0 0.4 {flo} {0.25 / flo} 0 0)
rloqp  lqemfp loqp   50
rloqn  lqemfn loqn   50

vpd    pdin   0      0
rpd    pdin   pd     200

* ----------------------------------------------------------------------------
* Device under test and IF loads
* ----------------------------------------------------------------------------

xdut   rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn pd vdd 0 birlo_iq
cloadi ifip   ifin   2p
cloadq ifqp   ifqn   2p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* 30 ns of settling, then one 25 ns common period of RF, LO and IF. On the
* assembled macro at tt, 100 ns of settling reads the image rejection within
* 0.04 dB and the phase error within 0.002 degree of 30 ns, and a 10 ps step
* reads the same balance as 5 ps.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 10p 55n 25n 10p
let rf  = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
wrdata quadrature.txt rf ifi ifq
.endc

.end
