Birlo bias generator currents after a supply ramp
* ----------------------------------------------------------------------------
* bias_start.sp   ngm and nif currents after a supply ramp, pd low
* ----------------------------------------------------------------------------

.include ../circuits/bias_generator.spice

* ----------------------------------------------------------------------------
* Supply, pd held low
* ----------------------------------------------------------------------------

vsupply  vdd    0      pwl(0 0 100n {vdd})
vpd      pd     0      0

xdut     pd ngm nif vrf vlo vdd 0 bias_generator

* ----------------------------------------------------------------------------
* Mirror loads
* ----------------------------------------------------------------------------
* The ngm mirror carries the 62 units of the transconductor tail and the 20
* of the IF stage-1 tail, the nif mirror the 32 units of the two output
* buffer sinks. Their drains are held at 0.6 V, near the tail and sink drains
* at tt. The current is read in the holding sources of 50 ngm units, the
* count that the rows were set for, and of the sinks.

vgm      gm_d   0      0.6
vgx      gx_d   0      0.6
vif      if_d   0      0.6
xgm      gm_d   ngm    0      0      sky130_fd_pr__nfet_01v8 w=300 l=0.5 nf=50
xgx      gx_d   ngm    0      0      sky130_fd_pr__nfet_01v8 w=192 l=0.5 nf=32
xif      if_d   nif    0      0      sky130_fd_pr__nfet_01v8 w=128 l=0.5 nf=32

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1
save i(vgm) i(vif)
tran 0.5n 500n
meas tran i_gm avg i(vgm) from=400n to=500n
meas tran i_if avg i(vif) from=400n to=500n
let i_ngm = -1000 * i_gm
let i_nif = -1000 * i_if
echo "i_ngm_ma = $&i_ngm"
echo "i_nif_ma = $&i_nif"
.endc

.end
