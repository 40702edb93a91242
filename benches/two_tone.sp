Birlo two-tone third-order intercept
* ----------------------------------------------------------------------------
* two_tone.sp   Two RF tones for the input IP3, two levels
* ----------------------------------------------------------------------------

.include ../circuits/birlo.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Two RF tones of equal available power, each with an EMF per side of
* sqrt(200 * P). RF, LO and IF (40 and 45 MHz, third-order products at 35
* and 50 MHz) all sit on a 5 MHz grid, so 200 ns is one common period. The
* levels must match the --tone-dbm list of the post script.
*   run a   -30 dBm a tone
*   run b   -25 dBm a tone

.param ptone_dbm = -30
.param tone      = {sqrt(200 * 1e-3 * pwr(10, ptone_dbm / 10))}
.param frf1      = 2.440e9
.param frf2      = 2.445e9
.param flo       = 2.40e9

vsup  vdd   0     {vdd}

brfp  emfp  0     v = tone * (sin(2 * pi * frf1 * time) + sin(2 * pi * frf2 * time))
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
* 100 ns of settling, then one 200 ns common period.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 300n 95n 5p
let rf = v(rfp) - v(rfn)
let if = v(ifp) - v(ifn)
wrdata two_tone_a.txt rf if

alterparam ptone_dbm = -25
reset
tran 5p 300n 95n 5p
let rf = v(rfp) - v(rfn)
let if = v(ifp) - v(ifn)
wrdata two_tone_b.txt rf if
.endc

.end
