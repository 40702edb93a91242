Birlo quadrature pair wake-up from power-down and conversion gain
* ----------------------------------------------------------------------------
* function_iq.sp   Quadrature pair woken from power-down
* ----------------------------------------------------------------------------

.include ../circuits/birlo_iq.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* pd is high from the start and falls at 30 ns with a 1 ns edge behind
* 200 ohm. RF and both LOs run throughout, Q at 90 degrees to I. The record
* runs 250 ns past the edge, so that a wake-up of 200 ns still leaves the
* 50 ns final window.

.param prf_dbm  = -30
.param vrf_side = {sqrt(200 * 1e-3 * pwr(10, prf_dbm / 10))}
.param frf      = 2.44e9
.param flo      = 2.40e9

vsup   vdd    0      {vdd}

vrfp   emfp   0      sin(0 {vrf_side} {frf} 0 0 0)
vrfn   emfn   0      sin(0 {vrf_side} {frf} 0 0 180)
rsrcp  emfp   rfp    50
rsrcn  emfn   rfn    50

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

vpd    pdin   0      pwl(0 {vdd} 29.5n {vdd} 30.5n 0)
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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)

* A 20 ps step reads the same wake-up time as 10 ps at ss_cold, at less than
* two thirds of the CPU time.
tran 20p 280n 0 20p
let rf  = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
wrdata function_iq.txt v(pd) rf ifi ifq
.endc

.end
