Birlo LO gate swing through lo_input
* ----------------------------------------------------------------------------
* lo_swing.sp   LO swing at the quad gates through the coupling caps
* ----------------------------------------------------------------------------

.include ../circuits/lo_input.spice
.include ../circuits/lo_quad.spice
.include ../circuits/transconductor.spice
.include ../circuits/bias_generator.spice

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* The bias generator sets vlo. The 2.40 GHz LO has 0.4 V peak EMF a side
* behind 50 ohm. The quad is the gate load, with the transconductor under it
* (RF pins on 50 ohm) and its drains on the mixer loads R_L.

vsup   vdd    0      {vdd}
vpd    pd     0      0
xbias  pd ngm nif vrf vlo vdd 0 bias_generator

vlop   emfp   0      sin(0 0.4 2.4e9)
vlon   emfn   0      sin(0 -0.4 2.4e9)
rlop   emfp   lop    50
rlon   emfn   lon    50

xdut   lop lon gatep gaten vlo 0 lo_input

xquad  gatep gaten srcp srcn outp outn 0 lo_quad
xgm    rfp rfn srcp srcn vrf ngm 0 transconductor
rrfp   rfp    0      50
rrfn   rfn    0      50
xrlp   vdd    outp   0  sky130_fd_pr__res_high_po w=2.85 l=1.8
xrln   vdd    outn   0  sky130_fd_pr__res_high_po w=2.85 l=1.8

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The caps are open at DC, so the gates start at vlo. The swing is a quarter
* of the differential peak-to-peak over the last five LO periods, so the
* figure is the peak of one side.

.control
set num_threads=1
save v(gatep) v(gaten)
tran 2p 6n 0 2p
let gate = v(gatep) - v(gaten)
meas tran gate_pp pp gate from=3.9e-9 to=6e-9
let lo_swing_v = gate_pp / 4
echo "lo_swing_v = $&lo_swing_v"
.endc

.end
