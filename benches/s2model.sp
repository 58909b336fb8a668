s2model: redistribution through M_S2 for the conduction model
* ----------------------------------------------------------------------------
* s2model.sp   storage-pair transients at two S2 edges
* ----------------------------------------------------------------------------
.include pixel_sequence.inc
.param iph=0 pulse=0 tread=11u
.include halfrange.inc

* ============================================================================
* Redistribution at a fast and at the sequence's own S2 edge
* ============================================================================
* S2 closes at 11.5 us and opens at 11.9 us.
* tmax is 0.2 ns so that the first time constant (about 1.3 ns) has several
* points after either edge. Up to 11.49 us the two runs are the same, so the
* held levels are read from the second.
.control
alterparam s2rise = 0.1n
reset
tran 0.1n 11.95u 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata fast.txt v(xdut.n1) v(xdut.n2) v(s2)

alterparam s2rise = 10n
reset
tran 0.1n 11.95u 0 0.2n
wrdata slow.txt v(xdut.n1) v(xdut.n2) v(s2)
meas tran fdreset find v(xdut.fd) at=5.89u
meas tran xreset find v(xdut.x) at=5.89u
meas tran xsignal find v(xdut.x) at=8.89u
meas tran n1 find v(xdut.n1) at=11.49u
meas tran n2 find v(xdut.n2) at=11.49u
let range = xreset - 0.9
let reached = (xreset - xsignal) / (range / 2)
print range reached
.endc

.end
