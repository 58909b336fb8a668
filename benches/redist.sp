redist: charge redistribution ratio of the storage pair
* ----------------------------------------------------------------------------
* redist.sp   redistribution ratio at half-range signal
* ----------------------------------------------------------------------------
.include pixel_sequence.inc
.param iph=0 pulse=0 tread=11u
.include halfrange.inc

* ============================================================================
* Sequence and row read
* ============================================================================
* The row read starts at 11 us. N2 is taken before S2 closes (11.49 us) and
* after it has opened again, at the end of the redistributed read (12.49 us).
.control
tran 1n 12.6u 0 10n
meas tran fdreset find v(xdut.fd) at=5.89u
meas tran xreset find v(xdut.x) at=5.89u
meas tran xsignal find v(xdut.x) at=8.89u
meas tran n1 find v(xdut.n1) at=11.49u
meas tran n2 find v(xdut.n2) at=11.49u
meas tran n2redist find v(xdut.n2) at=12.49u

let range = xreset - 0.9
let reached = (xreset - xsignal) / (range / 2)
let ratio = (n2 - n2redist) / (n2 - n1)
print range reached

let valid = 1
if fdreset < 2.0
  echo "sequence check: FD reset level below 2.0 V"
  let valid = 0
end
if range < 0.2
  echo "sequence check: X reset level leaves under 0.2 V of range"
  let valid = 0
end
if abs(reached - 1) > 0.02
  echo "sequence check: signal off its half-range target by over 2 %"
  let valid = 0
end
if n2 - n1 < 0.02
  echo "sequence check: held differential under 20 mV before S2 closes"
  let valid = 0
end
if valid > 0
  print ratio
end
.endc

.end
