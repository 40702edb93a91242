Birlo IF bandwidth from multitone runs
* ----------------------------------------------------------------------------
* bandwidth.sp   IF response from 40 MHz to 1 GHz
* ----------------------------------------------------------------------------

.include ../circuits/birlo.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Six RF tones a run at LO + IF, -40 dBm in total. The two IF sets sit on a
* 10 MHz grid and were picked so that no second- or third-order product of a
* set falls on one of its own tones. They must match the --run lists of the
* post script.
*   run a   40  90 190 300 460  710 MHz
*   run b   60 130 220 370 580 1000 MHz

.param flo  = 2.40e9
.param tone = {sqrt(200 * 1e-3 * pwr(10, (-40 - 10 * log10(6)) / 10))}
.param f1 = 40e6  f2 = 90e6  f3 = 190e6  f4 = 300e6  f5 = 460e6  f6 = 710e6

vsup  vdd   0     {vdd}

brfp  emfp  0     v = tone * (sin(2*pi*(flo+f1)*time) + sin(2*pi*(flo+f2)*time + 1.05)
+                       + sin(2*pi*(flo+f3)*time + 2.62) + sin(2*pi*(flo+f4)*time + 4.19)
+                       + sin(2*pi*(flo+f5)*time + 5.24) + sin(2*pi*(flo+f6)*time + 0.35))
brfn  emfn  0     v = -v(emfp)
rsrcp emfp  rfp   50
rsrcn emfn  rfn   50

vlop  lemfp 0     sin(0 0.4 {flo} 0 0 0)
vlon  lemfn 0     sin(0 0.4 {flo} 0 0 180)
rlop  lemfp lop   50
rlon  lemfn lon   50

vpd   pdin  0     0
rpd   pdin  pd    200

* ----------------------------------------------------------------------------
* Device under test and IF load
* ----------------------------------------------------------------------------

xdut  rfp rfn lop lon ifp ifn pd vdd 0 birlo
cload ifp   ifn   2p

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* 30 ns of settling, then one 100 ns common period of every tone. Steps of
* 10 ps read the bandwidth within 0.2 MHz of 5 ps at half the CPU time.

.control
set wr_singlescale
set wr_vecnames
tran 10p 130n 25n 10p
let rf = v(rfp) - v(rfn)
let if = v(ifp) - v(ifn)
wrdata bandwidth_a.txt rf if

alterparam f1 = 60e6
alterparam f2 = 130e6
alterparam f3 = 220e6
alterparam f4 = 370e6
alterparam f5 = 580e6
alterparam f6 = 1000e6
reset
tran 10p 130n 25n 10p
let rf = v(rfp) - v(rfn)
let if = v(ifp) - v(ifn)
wrdata bandwidth_b.txt rf if
.endc

.end
