Birlo LO quad switch resistance at the LO peak
* ----------------------------------------------------------------------------
* quad_switch.sp   On-resistance of the quad switches, gates at the LO peak
* ----------------------------------------------------------------------------

.include ../circuits/lo_quad.spice
.include ../circuits/bias_generator.spice

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* The bias generator sets vlo. gatep sits at vlo plus the 0.37 V LO peak that
* reaches the gates, and gaten at vss, so that the two OFF switches carry no
* current. Sources sit 0.75 V under vlo, the quad V_GS at the LO crossing, and
* drains 50 mV above them, so the ON switches are in deep triode.

vsup   vdd    0      {vdd}
vpd    pd     0      0
xbias  pd ngm nif vrf vlo vdd 0 bias_generator

vpeak  gatep  vlo    0.37
vgn    gaten  0      0
vsp    srcp   vlo    -0.75
vsn    srcn   vlo    -0.75
vop    outp   srcp   0.05
von    outn   srcn   0.05

xdut   gatep gaten srcp srcn outp outn 0 lo_quad

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* With gatep high, outp reaches srcp through xm1 and outn reaches srcn
* through xm4. Each resistance is the 50 mV drain step over its current.

.control
set num_threads=1
op
let r_on_p = 0.05 / (-i(vop))
let r_on_n = 0.05 / (-i(von))
let gate = v(gatep)
echo "gate_v = $&gate"
echo "r_on_p_ohm = $&r_on_p"
echo "r_on_n_ohm = $&r_on_n"
.endc

.end
