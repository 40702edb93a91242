* ----------------------------------------------------------------------------
* birlo_iq.spice   Quadrature pair of Birlo signal paths
* ----------------------------------------------------------------------------

.include birlo.spice

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
* Everything but the LO coupling, with the quad gate nets as ports so that
* the noise testbench can hold both quads in one switching state.

.subckt birlo_iq_core rfp rfn gateip gatein gateqp gateqn vlo ifip ifin ifqp ifqn pd vdd vss

* termination
* One 200 ohm for both paths, so the pins see what they see on birlo. Two in
* parallel would raise the noise figure estimate of each path (review G2).
xrt    rfp rfn vss  sky130_fd_pr__res_high_po w=2.85 l=0.5

* shared bias
* One generator for both paths takes the bias mismatch between them out of
* the I/Q balance.
xbias  pd ngm nif vrf vlo vdd vss                 bias_generator

* paths
xsigi  rfp rfn gateip gatein vlo ifip ifin ngm nif vrf vdd vss  birlo_signal
xsigq  rfp rfn gateqp gateqn vlo ifqp ifqn ngm nif vrf vdd vss  birlo_signal

* wire loads
* About 0.1 fF/um on metal 3. The RF split is a 50 um trunk and a 150 um
* branch to each path.
cw_rfp    rfp   vss  35f
cw_rfn    rfn   vss  35f
cw_pd     pd    vss  10f

.ends birlo_iq_core

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

.subckt birlo_iq rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn pd vdd vss

xcore  rfp rfn gateip gatein gateqp gateqn vlo ifip ifin ifqp ifqn pd vdd vss  birlo_iq_core
xloi   loip loin gateip gatein vlo vss            lo_input
xloq   loqp loqn gateqp gateqn vlo vss            lo_input

* wire loads
* The I and Q LO routes are 200 um each on metal 3 and must be drawn matched,
* because any skew between them is quadrature phase error.
cw_loip   loip  vss  20f
cw_loin   loin  vss  20f
cw_loqp   loqp  vss  20f
cw_loqn   loqn  vss  20f

.ends birlo_iq
