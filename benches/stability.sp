Birlo Cherry-Hooper loop gain, differential and common mode
* ----------------------------------------------------------------------------
* stability.sp   Cherry-Hooper loop gain by double injection
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------
* birlo_core with its own bias generator and transconductor, the RF pins
* behind the 50 ohm of the source and the quad held in one state from vlo
* plus and minus 0.4 V through 50 ohm, with lo_input on the gates as load. The
* if_amplifier then sees the real switch drains and its real load.

.include ../circuits/birlo.spice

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

* ----------------------------------------------------------------------------
* Loop break at each R_F return, stage-2 gate side
* ----------------------------------------------------------------------------
* The metal links rwfp and rwfn of birlo_signal are opened in the control block
* and bridged by vinj, so the DC point is unchanged. iinj injects current into
* the gate node. Both links sit outside if_amplifier, so the break is the same
* on its extracted netlist.

vinjp  xdut.xsig.d1p  xdut.xsig.fbp  dc 0 ac 0
vinjn  xdut.xsig.d1n  xdut.xsig.fbn  dc 0 ac 0
iinjp  0         xdut.xsig.d1p  dc 0 ac 0
iinjn  0         xdut.xsig.d1n  dc 0 ac 0

.control
alter @r.xdut.xsig.rwfp[resistance] = 1e12
alter @r.xdut.xsig.rwfn[resistance] = 1e12

* differential, voltage injection
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac dec 40 1e6 50e9
let tv = -(v(xdut.xsig.fbp) - v(xdut.xsig.fbn))/(v(xdut.xsig.d1p) - v(xdut.xsig.d1n))
let tv_dm = tv

* differential, current injection
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 180
ac dec 40 1e6 50e9
let ifb_p = -i(vinjp)
let ifb_n = -i(vinjn)
let ti_dm = -(ifb_p - ifb_n)/((1 + ifb_p) - (-1 + ifb_n))

* common mode, current injection
alter @iinjn[acphase] = 0
ac dec 40 1e6 50e9
let ifb_p = -i(vinjp)
let ifb_n = -i(vinjn)
let ti_cm = -(ifb_p + ifb_n)/((1 + ifb_p) + (1 + ifb_n))

* common mode, voltage injection
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 0
ac dec 40 1e6 50e9
let tv_cm = -(v(xdut.xsig.fbp) + v(xdut.xsig.fbn))/(v(xdut.xsig.d1p) + v(xdut.xsig.d1n))

* Middlebrook combination
let t_dm  = (ac1.tv_dm*ac2.ti_dm - 1)/(ac1.tv_dm + ac2.ti_dm + 2)
let t_cm  = (tv_cm*ac3.ti_cm - 1)/(tv_cm + ac3.ti_cm + 2)
let re_dm = real(t_dm)
let im_dm = imag(t_dm)
let re_cm = real(t_cm)
let im_cm = imag(t_cm)
set wr_singlescale
set wr_vecnames
wrdata stability.txt re_dm im_dm re_cm im_cm

let loop_dm = db(t_dm)
let loop_cm = db(t_cm)
let dm_lf = loop_dm[0]
let cm_lf = loop_cm[0]
echo "loop_dm_lf_db = $&dm_lf"
echo "loop_cm_lf_db = $&cm_lf"
.endc

.end
