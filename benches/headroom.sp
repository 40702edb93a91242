Birlo saturation margin of the signal path at -13 dBm
* ----------------------------------------------------------------------------
* headroom.sp   V_DS - V_DSsat of every saturated device
* ----------------------------------------------------------------------------

.include ../circuits/birlo.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

.param prf_dbm  = -13
.param vrf_side = {sqrt(200 * 1e-3 * pwr(10, prf_dbm / 10))}
.param frf      = 2.44e9
.param flo      = 2.40e9

vsup  vdd   0     {vdd}

vrfp  emfp  0     sin(0 {vrf_side} {frf} 0 0 0)
vrfn  emfn  0     sin(0 {vrf_side} {frf} 0 0 180)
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
* Saturation probes
* ----------------------------------------------------------------------------
* Extraction renumbers the devices of the drawn cells, so their operating
* points cannot be read by name. Each device is copied instead, one finger of
* its own width and length, and the copy's terminals follow the real nets
* through unity VCVS buffers. The copy then has the same V_GS, V_DS and V_BS,
* and so the same V_DSsat. The buffers only sense, so they load no net of the
* macro, and the copies need no junction areas in a DC probe.

e_mixp   p_mixp   0  xdut.xcore_xsig_mixp       0  1
e_mixn   p_mixn   0  xdut.xcore_xsig_mixn       0  1
e_gatep  p_gatep  0  xdut.gatep            0  1
e_gaten  p_gaten  0  xdut.gaten            0  1
e_srcp   p_srcp   0  xdut.xcore_xsig_srcp       0  1
e_srcn   p_srcn   0  xdut.xcore_xsig_srcn       0  1
e_gp     p_gp     0  xdut.xcore_xsig_xgm_gp     0  1
e_gn     p_gn     0  xdut.xcore_xsig_xgm_gn     0  1
e_sp     p_sp     0  xdut.xcore_xsig_xgm_sp     0  1
e_sn     p_sn     0  xdut.xcore_xsig_xgm_sn     0  1
e_gtail  p_gtail  0  xdut.xcore_xsig_xgm_tail   0  1
e_ngm    p_ngm    0  xdut.xcore_ngm        0  1
e_nif    p_nif    0  xdut.xcore_nif        0  1
e_d1p    p_d1p    0  xdut.xcore_xsig_d1p        0  1
e_d1n    p_d1n    0  xdut.xcore_xsig_d1n        0  1
e_s1p    p_s1p    0  xdut.xcore_xsig_xif_s1p    0  1
e_s1n    p_s1n    0  xdut.xcore_xsig_xif_s1n    0  1
e_tail1  p_tail1  0  xdut.xcore_xsig_xif_tail1  0  1
e_ampp   p_ampp   0  xdut.xcore_xsig_ampp       0  1
e_ampn   p_ampn   0  xdut.xcore_xsig_ampn       0  1
e_tail2  p_tail2  0  xdut.xcore_xsig_xif_tail2  0  1
e_ifp    p_ifp    0  ifp                   0  1
e_ifn    p_ifn    0  ifn                   0  1

xc_gm1        p_srcp p_gp p_sp 0          sky130_fd_pr__nfet_01v8     w=8   l=0.25
xc_gm2        p_srcn p_gn p_sn 0          sky130_fd_pr__nfet_01v8     w=8   l=0.25
xc_gm_tail    p_gtail p_ngm 0 0           sky130_fd_pr__nfet_01v8     w=6   l=0.5
xc_if1p       p_d1p p_mixp p_s1p 0        sky130_fd_pr__nfet_01v8_lvt w=4   l=0.5
xc_if1n       p_d1n p_mixn p_s1n 0        sky130_fd_pr__nfet_01v8_lvt w=4   l=0.5
xc_if1_tail   p_tail1 p_nif 0 0           sky130_fd_pr__nfet_01v8     w=4   l=0.5
xc_if2p       p_ampp p_d1p p_tail2 0      sky130_fd_pr__nfet_01v8_lvt w=8   l=0.25
xc_if2n       p_ampn p_d1n p_tail2 0      sky130_fd_pr__nfet_01v8_lvt w=8   l=0.25
xc_if2_tail   p_tail2 p_nif 0 0           sky130_fd_pr__nfet_01v8     w=4   l=0.5
xc_follower_p vdd p_ampp p_ifp p_ifp      sky130_fd_pr__nfet_01v8_lvt w=5   l=0.35
xc_follower_n vdd p_ampn p_ifn p_ifn      sky130_fd_pr__nfet_01v8_lvt w=5   l=0.35
xc_sink_p     p_ifp p_nif 0 0             sky130_fd_pr__nfet_01v8     w=4   l=0.5
xc_sink_n     p_ifn p_nif 0 0             sky130_fd_pr__nfet_01v8     w=4   l=0.5
xc_quad1      p_mixp p_gatep p_srcp 0     sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15
xc_quad2      p_mixn p_gaten p_srcp 0     sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15
xc_quad3      p_mixp p_gaten p_srcn 0     sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15
xc_quad4      p_mixn p_gatep p_srcn 0     sky130_fd_pr__nfet_01v8_lvt w=4   l=0.15

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Margins are kept from 30 ns on, one whole IF period of 25 ns. The quad
* columns come last, because the post script judges them only at the LO
* crossings, where the quad must stay saturated. Steps of 10 ps read the
* margin within 0.1 mV of 5 ps.
* The macro is extracted flat, so an inner net is named by its whole path
* (xcore_xsig_mixp for xcore/xsig/mixp).

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.gatep) v(xdut.gaten) @m.xc_gm1.msky130_fd_pr__nfet_01v8[vds] @m.xc_gm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xc_gm2.msky130_fd_pr__nfet_01v8[vds] @m.xc_gm2.msky130_fd_pr__nfet_01v8[vdsat] @m.xc_gm_tail.msky130_fd_pr__nfet_01v8[vds] @m.xc_gm_tail.msky130_fd_pr__nfet_01v8[vdsat] @m.xc_if1p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc_if1p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xc_if1n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc_if1n.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xc_if1_tail.msky130_fd_pr__nfet_01v8[vds] @m.xc_if1_tail.msky130_fd_pr__nfet_01v8[vdsat] @m.xc_if2p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc_if2p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xc_if2n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc_if2n.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xc_if2_tail.msky130_fd_pr__nfet_01v8[vds] @m.xc_if2_tail.msky130_fd_pr__nfet_01v8[vdsat] @m.xc_follower_p.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc_follower_p.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xc_follower_n.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc_follower_n.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xc_sink_p.msky130_fd_pr__nfet_01v8[vds] @m.xc_sink_p.msky130_fd_pr__nfet_01v8[vdsat] @m.xc_sink_n.msky130_fd_pr__nfet_01v8[vds] @m.xc_sink_n.msky130_fd_pr__nfet_01v8[vdsat] @m.xc_quad1.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc_quad1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xc_quad2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc_quad2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xc_quad3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc_quad3.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xc_quad4.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xc_quad4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 10p 55n 30n 10p
let lo = v(xdut.gatep) - v(xdut.gaten)
let gm1 = @m.xc_gm1.msky130_fd_pr__nfet_01v8[vds] - @m.xc_gm1.msky130_fd_pr__nfet_01v8[vdsat]
let gm2 = @m.xc_gm2.msky130_fd_pr__nfet_01v8[vds] - @m.xc_gm2.msky130_fd_pr__nfet_01v8[vdsat]
let gm_tail = @m.xc_gm_tail.msky130_fd_pr__nfet_01v8[vds] - @m.xc_gm_tail.msky130_fd_pr__nfet_01v8[vdsat]
let if1p = @m.xc_if1p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc_if1p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let if1n = @m.xc_if1n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc_if1n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let if1_tail = @m.xc_if1_tail.msky130_fd_pr__nfet_01v8[vds] - @m.xc_if1_tail.msky130_fd_pr__nfet_01v8[vdsat]
let if2p = @m.xc_if2p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc_if2p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let if2n = @m.xc_if2n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc_if2n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let if2_tail = @m.xc_if2_tail.msky130_fd_pr__nfet_01v8[vds] - @m.xc_if2_tail.msky130_fd_pr__nfet_01v8[vdsat]
let follower_p = @m.xc_follower_p.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc_follower_p.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let follower_n = @m.xc_follower_n.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc_follower_n.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sink_p = @m.xc_sink_p.msky130_fd_pr__nfet_01v8[vds] - @m.xc_sink_p.msky130_fd_pr__nfet_01v8[vdsat]
let sink_n = @m.xc_sink_n.msky130_fd_pr__nfet_01v8[vds] - @m.xc_sink_n.msky130_fd_pr__nfet_01v8[vdsat]
let quad1 = @m.xc_quad1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc_quad1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let quad2 = @m.xc_quad2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc_quad2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let quad3 = @m.xc_quad3.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc_quad3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let quad4 = @m.xc_quad4.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc_quad4.msky130_fd_pr__nfet_01v8_lvt[vdsat]
wrdata headroom.txt lo gm1 gm2 gm_tail if1p if1n if1_tail if2p if2n if2_tail follower_p follower_n sink_p sink_n quad1 quad2 quad3 quad4
.endc

.end
