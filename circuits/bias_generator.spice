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

* PMOS unit w=20 l=0.5 for 50 uA at a V_SG near 1.15 V, which leaves the vlo
* mirror saturated at ss_cold
xcore_p1   ncore     pbias   vdd       vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.5  nf=4 ad=5.8  as=5.8  pd=40.58 ps=40.58
xcore_p2   pbias     pbias   vdd       vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.5  nf=4 ad=5.8  as=5.8  pd=40.58 ps=40.58

* one bias unit against four, K = 4
xcore_n1   ncore     ncore   vss       vss  sky130_fd_pr__nfet_01v8 w=4    l=0.5  nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58
xcore_n2   pbias     ncore   nsource   vss  sky130_fd_pr__nfet_01v8 w=16   l=0.5  nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* R_B near 1.9 kohm, set for 50 uA per unit at tt
xrb        nsource   vss     vss            sky130_fd_pr__res_high_po w=2 l=10.55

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

* two units at 100 uA, half the settling time of a single unit
xgm_p      ngm       pbias   vdd       vdd  sky130_fd_pr__pfet_01v8 w=40   l=0.5  nf=8 ad=11.6 as=11.6 pd=80.58 ps=80.58
xgm_n      ngm       ngm     vss       vss  sky130_fd_pr__nfet_01v8 w=8    l=0.5  nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgm_off    ngm       sleep   vss       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* nif reference
* ----------------------------------------------------------------------------

* The switch is l=0.3 because an l=0.15 device leaked 0.3 uA at ff_hot. Its
* drop of about 0.1 V is part of the V/R law and is trimmed out in R.
xif_sw     if_top    sleep   vdd       vdd  sky130_fd_pr__pfet_01v8 w=16   l=0.3  nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrif       if_top    nif     vss            sky130_fd_pr__res_high_po w=1 l=11.7

* four units at 200 uA
xif_n      nif       nif     vss       vss  sky130_fd_pr__nfet_01v8 w=16   l=0.5  nf=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xif_off    nif       sleep   vss       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58

* ----------------------------------------------------------------------------
* vrf replica
* ----------------------------------------------------------------------------

* gm device at 1/25 scale over 25 R_S (1 kohm) and the tail drop (5.1 kohm)
xrf_p      vrf       pbias   vdd       vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.5  nf=4 ad=5.8  as=5.8  pd=40.58 ps=40.58
xrf_n      vrf       vrf     rf_source vss  sky130_fd_pr__nfet_01v8 w=3.2  l=0.25 nf=1 ad=0.93 as=0.93 pd=6.98  ps=6.98
xrf_rs     rf_source rf_tail vss            sky130_fd_pr__res_high_po w=1 l=1.95
xrf_rt     rf_tail   rf_bot  vss            sky130_fd_pr__res_high_po w=1 l=14.8
xrf_sw     rf_bot    pd_b    vss       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xrf_hold   vrf       pd_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* vlo replica
* ----------------------------------------------------------------------------

* quad device at 1/12.5 scale over the source drop (13.3 kohm, 0.66 V at tt)
xlo_p      vlo       pbias   vdd       vdd  sky130_fd_pr__pfet_01v8 w=20   l=0.5  nf=4 ad=5.8  as=5.8  pd=40.58 ps=40.58
xlo_n      vlo       vlo     lo_source vss  sky130_fd_pr__nfet_01v8 w=3.2  l=0.15 nf=1 ad=0.93 as=0.93 pd=6.98  ps=6.98
xlo_rs     lo_source lo_bot  vss            sky130_fd_pr__res_high_po w=1 l=40.5
xlo_sw     lo_bot    pd_b    vss       vss  sky130_fd_pr__nfet_01v8 w=2    l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58
xlo_hold   vlo       pd_b    vdd       vdd  sky130_fd_pr__pfet_01v8 w=1    l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58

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

* core kick
xboost_cr  ncore     boost_b vdd       vdd  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42

.ends bias_generator
