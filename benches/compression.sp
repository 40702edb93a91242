Birlo input 1 dB compression point
* ----------------------------------------------------------------------------
* compression.sp   RF level steps through the compression point
* ----------------------------------------------------------------------------

.include ../circuits/birlo.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The RF available power steps every 35 ns after 20 ns of settling, and each
* level is read over its last 25 ns. A step settles within 5 ns. Steps of
* 15 ps read P1dB within 0.03 dB of 10 ps steps. The levels
* must match the --levels-dbm list of the post script, and bracket the
* compression point at every corner.
*   segment   0    1    2    3    4
*   dBm     -30  -15  -12   -9   -6

.param frf = 2.44e9
.param flo = 2.40e9
.func  side(p) {sqrt(200 * 1e-3 * pwr(10, p / 10))}

vsup  vdd   0     {vdd}

vamp  amp   0     pwl(0 {side(-30)} 55n  {side(-30)} 56n  {side(-15)}
+                     90n  {side(-15)} 91n  {side(-12)} 125n {side(-12)} 126n {side(-9)}
+                     160n {side(-9)}  161n {side(-6)})
brfp  emfp  0     v = v(amp) * sin(2 * pi * frf * time)
brfn  emfn  0     v = -v(amp) * sin(2 * pi * frf * time)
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

.control
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(ifp) v(ifn)
tran 15p 195n 0 15p
let rf  = v(rfp) - v(rfn)
let if  = v(ifp) - v(ifn)
wrdata compression.txt rf if
.endc

.end
