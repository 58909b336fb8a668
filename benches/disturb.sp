disturb: held differential under an S2 pulse, saturated pixel
* ----------------------------------------------------------------------------
* disturb.sp   S2 low-level disturbance of a saturated pixel
* ----------------------------------------------------------------------------
.include pixel_sequence.inc
.param iph=1u pulse=0.3 tread=1

* ============================================================================
* Sequence and pulse
* ============================================================================
* PC is low at 9.06 us. The held differential is read 200 ns later and again
* 1 us after the 0.3 V pulse on S2 has ended (11.112 us).
.control
tran 1n 11.2u 0 10n
meas tran fdreset find v(xdut.fd) at=5.89u
meas tran xreset find v(xdut.x) at=5.89u
meas tran n1held find v(xdut.n1) at=9.26u
meas tran n2held find v(xdut.n2) at=9.26u
meas tran n1after find v(xdut.n1) at=11.112u
meas tran n2after find v(xdut.n2) at=11.112u

let range = xreset - 0.9
let dv_mv = 1000 * abs((n2after - n1after) - (n2held - n1held))
print range

let valid = 1
if fdreset < 2.0
  echo "sequence check: FD reset level below 2.0 V"
  let valid = 0
end
if range < 0.2
  echo "sequence check: X reset level leaves under 0.2 V of range"
  let valid = 0
end
if (n1held + 0.1 < 0) | (n1held > 0.6)
  echo "sequence check: N1 is not at the clamped saturation level"
  let valid = 0
end
if n2held < 0.9
  echo "sequence check: N2 holds no reset level above 0.9 V"
  let valid = 0
end
if valid > 0
  print dv_mv
end
.endc

.end
