Birlo transconductor G_m at the RF frequency
* ----------------------------------------------------------------------------
* transconductance.sp   Differential G_m from the RF pins at 2.44 GHz
* ----------------------------------------------------------------------------

.include ../circuits/transconductor.spice
.include ../circuits/bias_generator.spice

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* The bias generator sets vrf and the tail gate ngm. The outputs are held at
* 0.6 V, where the quad's source nodes sit, and their AC currents are read
* from the holding sources.

vsup   vdd    0      {vdd}
vpd    pd     0      0
xbias  pd ngm nif vrf vlo vdd 0 bias_generator

vsrcp  srcp   0      dc 0 ac 0.5
vsrcn  srcn   0      dc 0 ac 0.5 180
rsrcp  srcp   rfp    50
rsrcn  srcn   rfn    50

vop    outp   0      0.6
von    outn   0      0.6

xdut   rfp rfn outp outn vrf ngm 0 transconductor

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* i(vop) is the current from outp into its source, so a rising rfp makes it
* fall. G_m is the in-phase part of the differential current over the pin
* voltage, so a pair with swapped gates reads negative.

.control
set num_threads=1
save rfp rfn vop#branch von#branch
ac lin 1 2.44e9 2.44e9
let gm = (i(von) - i(vop)) / (v(rfp) - v(rfn))
let gm_ms = real(gm) * 1e3
let gm_mag_ms = mag(gm) * 1e3
let gm_phase_deg = ph(gm) * 180 / pi
echo "gm_ms = $&gm_ms"
echo "gm_mag_ms = $&gm_mag_ms"
echo "gm_phase_deg = $&gm_phase_deg"
.endc

.end
