* ----------------------------------------------------------------------------
* birlo.spice   Birlo signal path, core and macro
* ----------------------------------------------------------------------------

.include transconductor.spice
.include lo_input.spice
.include lo_quad.spice
.include if_amplifier.spice
.include output_buffer.spice
.include bias_generator.spice

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
* One path from the RF pins to the IF pins, without termination, LO coupling
* or bias, so that the quadrature pair can share those.

.subckt birlo_signal rfp rfn gatep gaten vlo ifp ifn ngm nif vrf vdd vss

xgm    rfp rfn srcp srcn vrf ngm vss              transconductor
xquad  gatep gaten srcp srcn mixp mixn vss        lo_quad
xif    mixp mixn ampp ampn d1p d1n fbp fbn nif ngm vdd vss  if_amplifier
xbuf   ampp ampn ifp ifn nif vdd vss              output_buffer

* feedback links
* Metal-1 links close the Cherry-Hooper R_F loops outside the drawn cell, so
* that the stability testbench can open them on the extracted cell too.
rwfp   fbp  d1p  sky130_fd_pr__res_generic_m1 w=0.5 l=2
rwfn   fbn  d1n  sky130_fd_pr__res_generic_m1 w=0.5 l=2

.ends birlo_signal

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
* Everything but the LO coupling, with the quad gate nets as ports so that
* the noise testbench can hold the quad in one switching state.

.subckt birlo_core rfp rfn gatep gaten vlo ifp ifn pd vdd vss

* termination
* 210 ohm across the pins sets the noise figure against the IIP3 at ss_cold
* (review R4). Every 6 % more buys about 0.15 dB of noise figure for 0.15 dB
* of IIP3 at each corner, and 224 ohm took the IIP3 at ss_cold under that of
* the design before. A body under 0.51 um fails Magic's DRC, which reads it
* 0.16 um short.
xrt    rfp rfn vss  sky130_fd_pr__res_high_po w=2.85 l=0.59

xsig   rfp rfn gatep gaten vlo ifp ifn ngm nif vrf vdd vss  birlo_signal
xbias  pd ngm nif vrf vlo vdd vss                 bias_generator

.ends birlo_core

* ----------------------------------------------------------------------------
* Macro
* ----------------------------------------------------------------------------

.subckt birlo rfp rfn lop lon ifp ifn pd vdd vss

xcore  rfp rfn gatep gaten vlo ifp ifn pd vdd vss birlo_core
xlo    lop lon gatep gaten vlo vss                lo_input

.ends birlo
