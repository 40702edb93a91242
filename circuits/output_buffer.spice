* ----------------------------------------------------------------------------
* output_buffer.spice   Source-follower pair driving the IF pins
* ----------------------------------------------------------------------------

.subckt output_buffer inp inn ifp ifn nif vdd vss

* Followers, body tied to source
* The bulk pins go to the sources, so each follower must be drawn in its own
* deep n-well. Low-threshold devices give back about 0.1 V of V_GS, which the
* IF swing needs at ss_cold.

xmfp   vdd  inp  ifp  ifp  sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86 $ 0.8 mA, wide for the pole against 4 pF and for a low V_GS above the sinks
xmfn   vdd  inn  ifn  ifn  sky130_fd_pr__nfet_01v8_lvt w=160 l=0.35 nf=32 ad=18.56 as=19.72 pd=137.28 ps=145.86

* Sinks
xmsp   ifp  nif  vss  vss  sky130_fd_pr__nfet_01v8  w=64  l=0.5  nf=16 ad=9.28 as=10.4 pd=68.64 ps=77.22  $ 16 units, 0.8 mA
xmsn   ifn  nif  vss  vss  sky130_fd_pr__nfet_01v8  w=64  l=0.5  nf=16 ad=9.28 as=10.4 pd=68.64 ps=77.22

.ends output_buffer
