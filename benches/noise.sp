Birlo DSB noise figure estimate with the quad held
* ----------------------------------------------------------------------------
* noise.sp   Noise figure estimate from .noise in two quad states
* ----------------------------------------------------------------------------

.include ../circuits/birlo.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The transient that gives the conversion gain runs the real LO path: the LO
* EMFs behind 50 ohm drive lop and lon through lo_input, and the gate drives
* are opened (rgate of 1 Gohm). For .op, .ac and .noise the gate drives close
* to 50 ohm and hold one switching state with vlo plus or minus 0.4 V, while
* lo_input stays on the gates as load.

.param prf_dbm  = -30
.param vrf_side = {sqrt(200 * 1e-3 * pwr(10, prf_dbm / 10))}
.param frf      = 2.44e9
.param flo      = 2.40e9
.param state    = 1
.param rgate    = 1e9

vsup  vdd   0     {vdd}

vrfp  emfp  0     dc 0 ac 0.5  sin(0 {vrf_side} {frf} 0 0 0)
vrfn  emfn  0     dc 0 ac -0.5 sin(0 {vrf_side} {frf} 0 0 180)
rsrcp emfp  rfp   50
rsrcn emfn  rfn   50

vlop  lemfp 0     sin(0 0.4 {flo} 0 0 0)
vlon  lemfn 0     sin(0 0.4 {flo} 0 0 180)
rlop  lemfp lop   50
rlon  lemfn lon   50
xlo   lop lon gatep gaten vlo 0 lo_input

vgp   gemfp vlo   dc {0.4 * state}
vgn   gemfn vlo   dc {-0.4 * state}
rgp   gemfp gatep {rgate}
rgn   gemfn gaten {rgate}

vpd   pdin  0     0
rpd   pdin  pd    200

* ----------------------------------------------------------------------------
* Device under test and IF load
* ----------------------------------------------------------------------------

xdut  rfp rfn gatep gaten vlo ifp ifn pd vdd 0 birlo_core
cload ifp   ifn   2p

* ----------------------------------------------------------------------------
* Lone kit resistors
* ----------------------------------------------------------------------------
* Each poly resistor is checked for 4kT/R in .noise on its own before the
* figure relies on it. The 1 uA DC sources only give the resistance.

ihpo  0     nhpo  1u
xhpo  nhpo  0     0     sky130_fd_pr__res_high_po w=1.41 l=10
igpo  0     ngpo  1u
xgpo  ngpo  0     sky130_fd_pr__res_generic_po w=2 l=3.2

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set wr_singlescale
set wr_vecnames

* conversion gain with the real LO
save v(emfp) v(emfn) v(rfp) v(rfn) v(ifp) v(ifn)
tran 5p 55n 25n 5p
save all
let emf = v(emfp) - v(emfn)
let rf  = v(rfp) - v(rfn)
let if  = v(ifp) - v(ifn)
wrdata noise_tran.txt emf rf if

* lone resistors
op
let r_hpo = v(nhpo) / 1u
let r_gpo = v(ngpo) / 1u
wrdata noise_resistors.txt r_hpo r_gpo
noise v(nhpo) vrfp lin 1 40e6 40e6 1
wrdata noise_hpo.txt onoise_spectrum
noise v(ngpo) vrfp lin 1 40e6 40e6 1
wrdata noise_gpo.txt onoise_spectrum

* state a
alterparam rgate = 50
reset
ac lin 1 40e6 40e6
let held = real((v(ifp) - v(ifn)) / (v(rfp) - v(rfn)))
wrdata noise_held_a.txt held
noise v(xdut.xsig.mixp, xdut.xsig.mixn) vrfp lin 1 2.44e9 2.44e9 1
wrdata noise_rf_a.txt all
noise v(ifp, ifn) vrfp lin 1 40e6 40e6 1
wrdata noise_if_a.txt all

* state b
alterparam state = -1
reset
ac lin 1 40e6 40e6
let held = real((v(ifp) - v(ifn)) / (v(rfp) - v(rfn)))
wrdata noise_held_b.txt held
noise v(xdut.xsig.mixp, xdut.xsig.mixn) vrfp lin 1 2.44e9 2.44e9 1
wrdata noise_rf_b.txt all
noise v(ifp, ifn) vrfp lin 1 40e6 40e6 1
wrdata noise_if_b.txt all
.endc

.end
