Birlo quadrature pair DSB noise figure estimate with both quads held
* ----------------------------------------------------------------------------
* noise_iq.sp   Noise figure estimate of each path of the pair
* ----------------------------------------------------------------------------

.include ../circuits/birlo_iq.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* As in noise.sp: the transient runs the real I and Q LOs through lo_input
* with the gate drives opened, and .op, .ac and .noise close the gate drives
* to 50 ohm and hold both quads in the same switching state.

.param prf_dbm  = -30
.param vrf_side = {sqrt(200 * 1e-3 * pwr(10, prf_dbm / 10))}
.param frf      = 2.44e9
.param flo      = 2.40e9
.param state    = 1
.param rgate    = 1e9

vsup   vdd    0      {vdd}

vrfp   emfp   0      dc 0 ac 0.5  sin(0 {vrf_side} {frf} 0 0 0)
vrfn   emfn   0      dc 0 ac -0.5 sin(0 {vrf_side} {frf} 0 0 180)
rsrcp  emfp   rfp    50
rsrcn  emfn   rfn    50

vloip  liemfp 0      sin(0 0.4 {flo} 0 0 0)
vloin  liemfn 0      sin(0 0.4 {flo} 0 0 180)
rloip  liemfp loip   50
rloin  liemfn loin   50
xloi   loip loin gateip gatein vlo 0 lo_input

* Q leads I by 90 degrees through a delayed start, 3/4 and 1/4 of an LO
* period, so that the operating point holds no LO offset on the Q side.
vloqp  lqemfp 0      sin(0 0.4 {flo} {0.75 / flo} 0 0)
vloqn  lqemfn 0      sin(0 0.4 {flo} {0.25 / flo} 0 0)
rloqp  lqemfp loqp   50
rloqn  lqemfn loqn   50
xloq   loqp loqn gateqp gateqn vlo 0 lo_input

vgip   gemip  vlo    dc {0.4 * state}
vgin   gemin  vlo    dc {-0.4 * state}
rgip   gemip  gateip {rgate}
rgin   gemin  gatein {rgate}
vgqp   gemqp  vlo    dc {0.4 * state}
vgqn   gemqn  vlo    dc {-0.4 * state}
rgqp   gemqp  gateqp {rgate}
rgqn   gemqn  gateqn {rgate}

vpd    pdin   0      0
rpd    pdin   pd     200

* ----------------------------------------------------------------------------
* Device under test and IF loads
* ----------------------------------------------------------------------------

xdut   rfp rfn gateip gatein gateqp gateqn vlo ifip ifin ifqp ifqn pd vdd 0 birlo_iq_core
cloadi ifip   ifin   2p
cloadq ifqp   ifqn   2p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* conversion gain with the real LOs, timed as in quadrature.sp
save v(emfp) v(emfn) v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 10p 55n 25n 10p
let emf = v(emfp) - v(emfn)
let rf  = v(rfp) - v(rfn)
let ifi = v(ifip) - v(ifin)
let ifq = v(ifqp) - v(ifqn)
wrdata noise_i_tran.txt emf rf ifi
wrdata noise_q_tran.txt emf rf ifq
save all

* state a
alterparam rgate = 50
reset
ac lin 1 40e6 40e6
let held = real((v(ifip) - v(ifin)) / (v(rfp) - v(rfn)))
wrdata noise_i_held_a.txt held
let held = real((v(ifqp) - v(ifqn)) / (v(rfp) - v(rfn)))
wrdata noise_q_held_a.txt held
noise v(xdut.xsigi.mixp, xdut.xsigi.mixn) vrfp lin 1 2.44e9 2.44e9 1
wrdata noise_i_rf_a.txt all
noise v(ifip, ifin) vrfp lin 1 40e6 40e6 1
wrdata noise_i_if_a.txt all
noise v(xdut.xsigq.mixp, xdut.xsigq.mixn) vrfp lin 1 2.44e9 2.44e9 1
wrdata noise_q_rf_a.txt all
noise v(ifqp, ifqn) vrfp lin 1 40e6 40e6 1
wrdata noise_q_if_a.txt all

* state b
alterparam state = -1
reset
ac lin 1 40e6 40e6
let held = real((v(ifip) - v(ifin)) / (v(rfp) - v(rfn)))
wrdata noise_i_held_b.txt held
let held = real((v(ifqp) - v(ifqn)) / (v(rfp) - v(rfn)))
wrdata noise_q_held_b.txt held
noise v(xdut.xsigi.mixp, xdut.xsigi.mixn) vrfp lin 1 2.44e9 2.44e9 1
wrdata noise_i_rf_b.txt all
noise v(ifip, ifin) vrfp lin 1 40e6 40e6 1
wrdata noise_i_if_b.txt all
noise v(xdut.xsigq.mixp, xdut.xsigq.mixn) vrfp lin 1 2.44e9 2.44e9 1
wrdata noise_q_rf_b.txt all
noise v(ifqp, ifqn) vrfp lin 1 40e6 40e6 1
wrdata noise_q_if_b.txt all
.endc

.end
