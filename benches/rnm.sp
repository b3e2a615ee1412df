* rnm: butterfly read noise margin of the bitcell, wordline on and both bitlines at vdd
.csparam supply={vdd}

* read bias
vdd_cell vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl vdd 0 hc_bitcell

* forcing sources on the storage nodes
* Each source reaches its node through a resistor that alter switches between
* 1 mOhm (forcing) and 1 TOhm (released). Both sweeps then run on the same
* mismatch sample, and the released branch leaks about 1 pA at most.
vforce_q force_q 0 0
rforce_q force_q xcell.q 1m
vforce_qb force_qb 0 0
rforce_qb force_qb xcell.qb 1t

.control
set wr_singlescale
set wr_vecnames
save v(xcell.q) v(xcell.qb)

* q forced, qb measured
dc vforce_q 0 $&supply 2m
wrdata rnm_q.dat v(xcell.q) v(xcell.qb)

* qb forced, q measured
alter rforce_q r=1t
alter rforce_qb r=1m
dc vforce_qb 0 $&supply 2m
wrdata rnm_qb.dat v(xcell.qb) v(xcell.q)
.endc
.end
