* ----------------------------------------------------------------------------
* bias_generator.spice   Constant-gm and V/R bias with replicas
* ----------------------------------------------------------------------------

.subckt bias_generator pd ngm nif vrf vlo vdd vss

* ----------------------------------------------------------------------------
* Power-down input
* ----------------------------------------------------------------------------

* Pin pull-up, about 1 uA at ff_hot while pd is driven low, so an open pin
* powers down. Two l=10 devices are used in series because the l=20 bin fails
* its parameter check at ss.
xpd_pull1  pd        vss     pd_pull   vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=10   nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
xpd_pull2  pd_pull   vss     vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=10   nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42

* The input inverter is small and long, so its crowbar current stays a few uA
* and does not show in the supply current ahead of the pd edge.
xpd_in_n   pd_in_b   pd      vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=1    nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
xpd_in_p   pd_in_b   pd      vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.5  nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42

* sleep and pd_b drivers
xsleep_n   sleep     pd_in_b vss       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xsleep_p   sleep     pd_in_b vdd       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xpd_b_n    pd_b      sleep   vss       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xpd_b_p    pd_b      sleep   vdd       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* Beta multiplier core
* ----------------------------------------------------------------------------

* PMOS unit w=40 l=1 for 50 uA. The core and its mirrors have four times the
* area of the first cut's, which keeps the mirror error of ngm, nif and vrf
* against the core small in the mismatch samples.
xcore_p1   ncore     pbias   vdd       vdd  sky130_fd_pr__pfet_01v8 w=40   l=1    nf=8 ad=5.8  as=7.25 pd=42.32 ps=52.9
xcore_p2   pbias     pbias   vdd       vdd  sky130_fd_pr__pfet_01v8 w=40   l=1    nf=8 ad=5.8  as=7.25 pd=42.32 ps=52.9

* one bias unit against four, K = 4, l=1 for matching
xcore_n1   ncore     ncore   vss       vss  sky130_fd_pr__nfet_01v8 w=8    l=1    nf=2 ad=1.16 as=2.32 pd=8.58  ps=17.16
xcore_n2   pbias     ncore   nsource   vss  sky130_fd_pr__nfet_01v8 w=32   l=1    nf=8 ad=4.64 as=5.8  pd=34.32 ps=42.9

* R_B near 1.9 kohm, set for 50 uA per unit at tt. w=2.85 is the widest
* width that LVS extracts below 5.73, for matching.
xrb        nsource   vss     vss            sky130_fd_pr__res_high_po w=2.85 l=15.55

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* The sense device outweighs the long pull-up, so kick sits near vss once the
* core runs and only the pull-up current (1 to 2 uA) remains.
xstart_pu  kick      sleep   vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=10   nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
xstart_sn  kick      ncore   vss       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xstart_cl  kick      sleep   vss       vss  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42
xstart_in  pbias     kick    vss       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.5  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* A fast supply ramp outruns the pull-up, so kick also follows vdd through 50 fF.
xstart_c   vdd       kick                   sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* core off
xcore_pp   pbias     pd_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xcore_pn   ncore     sleep   vss       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* ngm reference
* ----------------------------------------------------------------------------

* two units at 100 uA, half the settling time of a single unit, w=6 a unit
* to match the transconductor tail
xgm_p      ngm       pbias   vdd       vdd  sky130_fd_pr__pfet_01v8 w=80   l=1    nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22
xgm_n      ngm       ngm     vss       vss  sky130_fd_pr__nfet_01v8 w=12   l=0.5  nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
xgm_off    ngm       sleep   vss       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* nif reference
* ----------------------------------------------------------------------------

* The switch is l=0.3 because an l=0.15 device leaked 0.3 uA at ff_hot. Its
* drop of about 0.1 V is part of the V/R law, and R was sized with it.
xif_sw     if_top    sleep   vdd       vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.3  nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* R near 4.1 kohm, at a width that LVS extracts
xrif       if_top    nif     vss            sky130_fd_pr__res_high_po w=1.41 l=16.95

* four units at 200 uA
xif_n      nif       nif     vss       vss  sky130_fd_pr__nfet_01v8 w=16   l=0.5  nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xif_off    nif       sleep   vss       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* vrf replica
* ----------------------------------------------------------------------------

* A gm device of 12.8 um over 248 ohm and the tail drop (0.84 kohm, 0.17 V
* at tt, matched to the tail's V_DSsat), each resistor as two 2.85 um strips
* in parallel. It was sized as 4/25 of an 80 um pair over 6.25 R_S. The
* 110 um pair on 62 units runs at 14 uA/um against the replica's 16 uA/um
* with a 4 mV larger R_S drop, so vrf sits a few mV high and the tail keeps
* that much more V_DS. Four units, because after a supply ramp vrf charges
* the 8 pF of the pair's gm coupling caps from 0 V, which took 231 ns at
* ss_cold with two.
xrf_p      vrf       pbias   vdd       vdd  sky130_fd_pr__pfet_01v8 w=160  l=1    nf=32 ad=23.2 as=24.65 pd=169.28 ps=179.86
xrf_n      vrf       vrf     rf_source vss  sky130_fd_pr__nfet_01v8 w=12.8 l=0.25 nf=4 ad=1.86 as=2.78 pd=13.96 ps=20.94
xrf_rs1    rf_source rf_tail vss            sky130_fd_pr__res_high_po w=2.85 l=3.29
xrf_rs2    rf_source rf_tail vss            sky130_fd_pr__res_high_po w=2.85 l=3.29
xrf_rt1    rf_tail   rf_bot  vss            sky130_fd_pr__res_high_po w=2.85 l=13.77
xrf_rt2    rf_tail   rf_bot  vss            sky130_fd_pr__res_high_po w=2.85 l=13.77
xrf_sw     rf_bot    pd_b    vss       vss  sky130_fd_pr__nfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xrf_hold   vrf       pd_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* vlo load replica
* ----------------------------------------------------------------------------

* One ngm unit through R_rep from vdd puts vlo 0.15 V under vdd at tt, so
* vlo follows the mixer output level, which is vdd less a constant-gm drop
* across R_L. A PMOS replica cannot sit this close to vdd at ff, 85 C and
* 1.62 V. In power-down ngm is at vss, the sink is off and R_rep holds vlo at
* vdd.
xlo_r      vdd       vlo     vss            sky130_fd_pr__res_high_po w=1.41 l=11.8
xlo_n      vlo       ngm     vss       vss  sky130_fd_pr__nfet_01v8 w=6    l=0.5  nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ----------------------------------------------------------------------------
* Wake boost
* ----------------------------------------------------------------------------

* Delayed pd, set at once and released through 35 kohm and 0.2 pF, so even a
* 20 ns pd pulse arms a full boost on the following wake-up.
xlate_p    late      pd_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xlate_n    late_r    pd_b    vss       vss  sky130_fd_pr__nfet_01v8 w=1    l=0.3  nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58
xlate_r    late      late_r  vss            sky130_fd_pr__res_high_po w=0.35 l=34.2
xlate_c    late      vss                    sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* pulse gate, boost_b low for about 6 ns after pd falls
xboost_p1  boost_b   pd_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xboost_p2  boost_b   late    vdd       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xboost_n1  boost_b   pd_b    boost_m   vss  sky130_fd_pr__nfet_01v8 w=2    l=0.3  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xboost_n2  boost_m   late    vss       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* A few times the reference currents, so the reference diodes bound the
* overshoot if the pulse runs long. l=0.3 keeps their leakage low.
xboost_gm  ngm       boost_b vdd       vdd  sky130_fd_pr__pfet_01v8 w=2    l=0.3  nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xboost_if  nif       boost_b vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.3  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

* core kick, wide enough to charge the l=1 core gates within the pulse. At
* w=2 the pulse left the core near zero current at ss_cold once pbias also
* drove the four-unit vrf replica, and the slow start-up path took 130 ns.
xboost_cr  ncore     boost_b vdd       vdd  sky130_fd_pr__pfet_01v8 w=4    l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58

.ends bias_generator
