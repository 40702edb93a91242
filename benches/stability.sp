Birlo Cherry-Hooper loop gain, differential and common mode
* ----------------------------------------------------------------------------
* stability.sp   Cherry-Hooper loop gain by double injection
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
* The bench stands in for the bias generator. nif comes from one diode unit
* fed with 50 uA at 1.80 V, scaled with the supply to 0.7x at 1.62 V and
* 1.3x at 1.98 V as the V/R branch intends. The quad carries 1 mA a side at
* tt, scaled so that I*R_L lands near 0.2 V at ss_cold and 0.55 V at ff_hot.

.param kif  = {1 + 1.6667*(vdd - 1.8)}
.param iq   = {1m*(1 + 3.61*(vdd - 1.8) + 4.63*(vdd - 1.8)**2)}
.param vlo  = 1.45

vdd    vdd    0      {vdd}
ibias  vdd    nif    {50u*kif}
xmb    nif    nif    0    0  sky130_fd_pr__nfet_01v8  w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Source: quad held in one state
* ----------------------------------------------------------------------------
* The gates sit at vlo plus and minus the LO peak, so the if_amplifier inputs
* see the real switch drains and their capacitance.

vgp    gatep  0      {vlo + 0.4}
vgn    gaten  0      {vlo - 0.4}
isp    srcp   0      {iq}
isn    srcn   0      {iq}
csp    srcp   0      50f
csn    srcn   0      50f
xquad  gatep gaten srcp srcn inp inn 0 lo_quad

* ----------------------------------------------------------------------------
* Amplifier and load
* ----------------------------------------------------------------------------

xamp   inp  inn  outp outn nif vdd 0 if_amplifier
xbuf   outp outn ifp  ifn  nif vdd 0 output_buffer
cload  ifp  ifn  2p

* ----------------------------------------------------------------------------
* Loop break at each R_F, stage-2 gate side
* ----------------------------------------------------------------------------
* The metal links rwfp and rwfn are opened in the control block and bridged
* by vinj, so the DC point is unchanged. iinj injects current into the gate
* node.

vinjp  xamp.d1p  xamp.fbp  dc 0 ac 0
vinjn  xamp.d1n  xamp.fbn  dc 0 ac 0
iinjp  0         xamp.d1p  dc 0 ac 0
iinjn  0         xamp.d1n  dc 0 ac 0

.control
set num_threads=1
alter @r.xamp.rwfp[resistance] = 1e12
alter @r.xamp.rwfn[resistance] = 1e12

* differential, voltage injection
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac dec 40 1e6 50e9
let tv = -(v(xamp.fbp) - v(xamp.fbn))/(v(xamp.d1p) - v(xamp.d1n))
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
let tv_cm = -(v(xamp.fbp) + v(xamp.fbn))/(v(xamp.d1p) + v(xamp.d1n))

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
