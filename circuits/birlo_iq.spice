* ----------------------------------------------------------------------------
* birlo_iq.spice   Quadrature pair of Birlo macros
* ----------------------------------------------------------------------------

.include birlo.spice

.subckt birlo_iq rfp rfn loip loin loqp loqn ifip ifin ifqp ifqn pd vdd vss

* macros
xi     rfp rfn loip loin ifip ifin pd vdd vss     birlo
xq     rfp rfn loqp loqn ifqp ifqn pd vdd vss     birlo

* wire loads
* About 0.1 fF/um on metal 3. The RF split is a 50 um trunk and a 150 um
* branch to each macro. The I and Q LO routes are 200 um each and must be
* drawn matched, because any skew between them is quadrature phase error.
cw_rfp    rfp   vss  35f
cw_rfn    rfn   vss  35f
cw_loip   loip  vss  20f
cw_loin   loin  vss  20f
cw_loqp   loqp  vss  20f
cw_loqn   loqn  vss  20f

.ends birlo_iq
