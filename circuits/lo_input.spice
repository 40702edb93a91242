* ----------------------------------------------------------------------------
* lo_input.spice   LO coupling and quad gate bias
* ----------------------------------------------------------------------------

.subckt lo_input lop lon gatep gaten vlo vss

* coupling
* 1 pF is 14 times the quad gate load, so 93% of the LO reaches the gates
xccp lop gatep sky130_fd_pr__cap_mim_m3_1 w=22 l=23
xccn lon gaten sky130_fd_pr__cap_mim_m3_1 w=22 l=23

* gate bias
* 10 kohm against 1 pF keeps the bias settling at 10 ns
xrbp gatep vlo vss sky130_fd_pr__res_high_po w=1.41 l=42.3
xrbn gaten vlo vss sky130_fd_pr__res_high_po w=1.41 l=42.3

.ends lo_input
