Birlo output buffer gain and bandwidth into the IF load
* ----------------------------------------------------------------------------
* buffer_response.sp   Follower gain and -3 dB bandwidth, 2 pF load
* ----------------------------------------------------------------------------

.include ../circuits/output_buffer.spice
.include ../circuits/bias_generator.spice

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* The bias generator sets nif. The inputs sit 0.6 V under vdd, the stage-2
* output level, and are fed through R_D2 (677 ohm), which is more than the
* shunt-fed stage 2 shows, so the input pole is not flattered.

vsup   vdd    0      {vdd}
vpd    pd     0      0
xbias  pd ngm nif vrf vlo vdd 0 bias_generator

vlevel vdd    level  0.6
vsigp  emfp   level  dc 0 ac 0.5
vsign  emfn   level  dc 0 ac -0.5
xrsp   emfp   inp    0  sky130_fd_pr__res_high_po w=2.85 l=4.685
xrsn   emfn   inn    0  sky130_fd_pr__res_high_po w=2.85 l=4.685

xdut   inp inn ifp ifn nif vdd 0 output_buffer
cload  ifp    ifn    2p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Gain is the differential IF over the 1 V differential EMF, at the 40 MHz
* IF. The bandwidth is where it falls 3 dB under its 1 MHz value.

.control
set num_threads=1
save v(ifp) v(ifn)
ac dec 50 1e6 1e10
let gain = db(v(ifp) - v(ifn))
meas ac gain_low find gain at=1e6
meas ac gain_if find gain at=40e6
let gain_3db = gain_low - 3
meas ac bw_hz when gain = gain_3db fall=1
let buffer_gain_db = gain_if
let buffer_bw_mhz = bw_hz / 1e6
echo "buffer_gain_db = $&buffer_gain_db"
echo "buffer_bw_mhz = $&buffer_bw_mhz"
.endc

.end
