sfgain: first source-follower gain A1 in the sampling sequence
* ----------------------------------------------------------------------------
* sfgain.sp   source-follower gain A1 at half-range signal
* ----------------------------------------------------------------------------
.include pixel_sequence.inc
.param iph=0 pulse=0 tread=1
.include halfrange.inc

* ============================================================================
* Sampling phases
* ============================================================================
* S1 is closed at both instants, so N1 follows X and no pedestal enters A1.
* They are 10 ns before S2 starts to open (5.9 us) and before S1 does (8.9 us).
.control
tran 1n 9.2u 0 10n
meas tran fdreset find v(xdut.fd) at=5.89u
meas tran xreset find v(xdut.x) at=5.89u
meas tran xsignal find v(xdut.x) at=8.89u
meas tran n1reset find v(xdut.n1) at=5.89u
meas tran n1signal find v(xdut.n1) at=8.89u
meas tran fdsignal find v(xdut.fd) at=8.89u

let range = xreset - 0.9
let reached = (xreset - xsignal) / (range / 2)
let a1 = (n1reset - n1signal) / (fdreset - fdsignal)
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
if valid > 0
  print a1
end
.endc

.end
