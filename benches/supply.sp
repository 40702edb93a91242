Birlo supply drop on the drawn straps
* ----------------------------------------------------------------------------
* supply.sp   DC drop on vdd and vss from the pins into the macro
* ----------------------------------------------------------------------------

.include ../circuits/birlo.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Awake, with the RF and LO pins resting on the 50 ohm of their sources, so
* that the quad sits at its crossing and every bias current flows.

vsup  vdd   0     {vdd}

rsrcp rfp   0     50
rsrcn rfn   0     50
rlop  lop   0     50
rlon  lon   0     50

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
* Every node voltage goes to the file, because the nodes that a resistance
* extraction splits the supply nets into are named by the extractor.

.control
set num_threads=1
set filetype=ascii
op
write supply_op.raw
.endc

.end
