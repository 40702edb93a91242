Birlo IF amplifier transimpedance and bandwidth
* ----------------------------------------------------------------------------
* if_response.sp   IF amplifier and buffer driven by the held quad
* ----------------------------------------------------------------------------

.include ../circuits/birlo.spice

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* birlo_core with its own bias, the RF pins behind the 50 ohm of the source
* and the quad held in one state from vlo plus and minus 0.4 V through 50 ohm,
* with lo_input on the gates. An AC current into the mixer output nodes
* stands for the commutated RF current, so if_amplifier sees the real quad
* drains as source and the buffer with 2 pF as load.

vdd    vdd    0      {vdd}
vpd    pd     0      0

rsrcp  rfp    0      50
rsrcn  rfn    0      50

vgp    gemfp  vlo    0.4
vgn    gemfn  vlo    -0.4
rgp    gemfp  gatep  50
rgn    gemfn  gaten  50
rlop   lop    0      50
rlon   lon    0      50
xlo    lop lon gatep gaten vlo 0 lo_input

xdut   rfp rfn gatep gaten vlo ifp ifn pd vdd 0 birlo_core
cload  ifp    ifn    2p

iinp   0      xdut.xsig.mixp  dc 0 ac 0.5
iinn   0      xdut.xsig.mixn  dc 0 ac -0.5

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Transimpedance from the differential mixer current to the IF pins, at the
* 40 MHz IF and at its -3 dB point.

.control
set num_threads=1
ac dec 50 1e6 5e9
let z = db(v(ifp) - v(ifn))
meas ac z_if find z at=40e6
let z_3db = z_if - 3
meas ac bw_hz when z = z_3db fall=1
let z_if_dbohm = z_if
let bw_mhz = bw_hz / 1e6
echo "z_if_dbohm = $&z_if_dbohm"
echo "bw_mhz = $&bw_mhz"
.endc

.end
