Birlo RF, LO and IF port impedances
* ----------------------------------------------------------------------------
* ports.sp   Differential port impedances and IF common mode
* ----------------------------------------------------------------------------

.include ../circuits/birlo.spice

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* Awake with no RF, and the LO sources at DC 0, so both quad gates sit at vlo
* and the quad at its crossing. Each RF and LO pin keeps the 50 ohm of its
* source except while its own port is measured. That resistor is then raised
* to 1 Gohm, which still gives the coupling capacitors a DC path.

vsup   vdd    0      {vdd}
vpd    pd     0      0

rsrcp  rfp    0      50
rsrcn  rfn    0      50

vlop   lemfp  0      0
vlon   lemfn  0      0
rlop   lemfp  lop    50
rlon   lemfn  lon    50

xdut   rfp rfn lop lon ifp ifn pd vdd 0 birlo

* test currents
* 1 A into the p pin and out of the n pin, so the differential impedance is
* V_pn in volts. No IF load is placed, to give the buffer's own output.
irf    rfn    rfp    dc 0 ac 0
ilo    lon    lop    dc 0 ac 0
iif    ifn    ifp    dc 0 ac 0

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* One operating point and three AC runs, one port each. The RF sweep steps
* 2.5 MHz from 2.3 to 2.6 GHz for the return-loss curve.

.control
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(lop) v(lon) v(ifp) v(ifn)

* IF common mode
op
let common = (v(ifp) + v(ifn)) / 2
set if_common = "$&common"

* RF port
alter @rsrcp[resistance] = 1e9
alter @rsrcn[resistance] = 1e9
alter @irf[acmag] = 1
ac lin 121 2.3e9 2.6e9
let rfp_re = real(v(rfp))
let rfp_im = imag(v(rfp))
let rfn_re = real(v(rfn))
let rfn_im = imag(v(rfn))
wrdata ports_rf.txt rfp_re rfp_im rfn_re rfn_im
alter @irf[acmag] = 0
alter @rsrcp[resistance] = 50
alter @rsrcn[resistance] = 50

* LO port
alter @rlop[resistance] = 1e9
alter @rlon[resistance] = 1e9
alter @ilo[acmag] = 1
ac lin 3 2.39e9 2.41e9
let lop_re = real(v(lop))
let lop_im = imag(v(lop))
let lon_re = real(v(lon))
let lon_im = imag(v(lon))
wrdata ports_lo.txt lop_re lop_im lon_re lon_im
alter @ilo[acmag] = 0
alter @rlop[resistance] = 50
alter @rlon[resistance] = 50

* IF port
alter @iif[acmag] = 1
ac lin 40 1e6 40e6
let ifp_re = real(v(ifp))
let ifp_im = imag(v(ifp))
let ifn_re = real(v(ifn))
let ifn_im = imag(v(ifn))
let if_cm = ifp_re * 0 + $if_common
wrdata ports_if.txt ifp_re ifp_im ifn_re ifn_im if_cm
.endc

.end
