Birlo bias start-up bench
* ----------------------------------------------------------------------------
* startup.sp   Bias settling after supply ramp and pd pulses
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supply and power-down stimulus
* ----------------------------------------------------------------------------

* The ramp is short because settling counts from the 50% point of the supply,
* so a slow ramp would time the ramp rather than the bias.
vsupply  supply_emf 0      pwl(0 0 100n {vdd})
rsupply  supply_emf supply 0.2
vsense   supply     vdd    0

* pd pulses of 20, 100 and 1000 ns with 1 ns edges
vpd      pd_emf     0      pwl(0 0  3u 0  3.001u {vdd}  3.021u {vdd}  3.022u 0
+                                   4u 0  4.001u {vdd}  4.101u {vdd}  4.102u 0
+                                   5u 0  5.001u {vdd}  6.001u {vdd}  6.002u 0)
rpd      pd_emf     pd     200

* ----------------------------------------------------------------------------
* Bias generator and its loads
* ----------------------------------------------------------------------------

xbias    pd ngm nif vrf vlo vdd 0 bias_generator

* transconductor tail, 50 units
vgm_load gm_drain   0      0.5
xgm_load gm_drain   ngm    0      0      sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=50 ad=29 as=30.16 pd=214.5 ps=223.1

* IF amplifier and buffer tails, 18 + 40 + 16 + 16 units
vif_load if_drain   0      0.5
xif_load if_drain   nif    0      0      sky130_fd_pr__nfet_01v8 w=360 l=0.5 nf=90 ad=52.2 as=53.36 pd=386.1 ps=394.7

* gate bias resistors and coupling caps on vrf and vlo
xrf_rb1  vrf        rf_c1  0      sky130_fd_pr__res_high_po w=1 l=14.2
xrf_rb2  vrf        rf_c2  0      sky130_fd_pr__res_high_po w=1 l=14.2
xrf_cc1  rf_c1      0             sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xrf_cc2  rf_c2      0             sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xlo_rb1  vlo        lo_c1  0      sky130_fd_pr__res_high_po w=1.41 l=42.3
xlo_rb2  vlo        lo_c2  0      sky130_fd_pr__res_high_po w=1.41 l=42.3
xlo_cc1  lo_c1      0             sky130_fd_pr__cap_mim_m3_1 w=22 l=23
xlo_cc2  lo_c2      0             sky130_fd_pr__cap_mim_m3_1 w=22 l=23

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* Gear integration, because trapezoidal steps ring in the supply sense current.
.option method=gear

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(pd) i(vgm_load) i(vif_load) i(vsense)
tran 0.2n 7u 0 0.2n
let supply = v(vdd)
let pd     = v(pd)
let i_ngm  = -i(vgm_load)
let i_nif  = -i(vif_load)
let i_core = i(vsense)
wrdata startup.txt supply pd i_ngm i_nif i_core
.endc

.end
