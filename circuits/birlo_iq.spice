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
* One 210 ohm for both paths, so the pins see what they see on birlo. Two in
* parallel would raise the noise figure estimate of each path (review G2).
xrt    rfp rfn vss  sky130_fd_pr__res_high_po w=2.85 l=0.59

* shared bias
* One generator for both paths takes the bias mismatch between them out of
* the I/Q balance.
xbias  pd ngm nif vrf vlo vdd vss                 bias_generator

* paths
xsigi  rfp rfn gateip gatein vlo ifip ifin ngm nif vrf vdd vss  birlo_signal
xsigq  rfp rfn gateqp gateqn vlo ifqp ifqn ngm nif vrf vdd vss  birlo_signal

.ends birlo_iq_core

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

.subckt birlo_iq rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn pd vdd vss

xcore  rfp rfn gateip gatein gateqp gateqn vlo ifip ifin ifqp ifqn pd vdd vss  birlo_iq_core
xloi   loip loin gateip gatein vlo vss            lo_input
xloq   loqp loqn gateqp gateqn vlo vss            lo_input

.ends birlo_iq
