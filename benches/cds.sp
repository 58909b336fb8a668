cds: column-referred CDS offset of a dark pixel
* ----------------------------------------------------------------------------
* cds.sp   dark-pixel CDS offset at the column
* ----------------------------------------------------------------------------
.include pixel_sequence.inc
.param iph=0 pulse=0 tread=11u

* ============================================================================
* Sequence and row read
* ============================================================================
* The column is sampled at the end of the reset read (11.49 us) and of the
* redistributed read (12.49 us). Reset minus redistributed is positive for
* light, since redistribution pulls N2 towards the lower N1.
.control
tran 1n 12.6u 0 10n
meas tran fdreset find v(xdut.fd) at=5.89u
meas tran xreset find v(xdut.x) at=5.89u
meas tran xsignal find v(xdut.x) at=8.89u
meas tran colreset find v(col) at=11.49u
meas tran colredist find v(col) at=12.49u

let range = xreset - 0.9
let offset_mv = 1000 * (colreset - colredist)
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
if xsignal < 0.9
  echo "sequence check: dark level at X below the 0.9 V knee"
  let valid = 0
end
if colredist < 0.15
  echo "sequence check: column below 0.15 V, sink out of saturation"
  let valid = 0
end
if valid > 0
  print offset_mv
end
.endc

.end
