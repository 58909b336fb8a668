droop: held differential over 10 ms, worst of three pixels
* ----------------------------------------------------------------------------
* droop.sp   10 ms hold droop, dark, half-range and saturated
* ----------------------------------------------------------------------------
.include pixel_sequence.inc
.param iph=0 pulse=0 tread=1

* ============================================================================
* Time grid
* ============================================================================
* The hold runs with a 10 us maximum step. These pulses put a breakpoint
* every 5 ns up to 2 us after PC falls, so the sequence is resolved as finely
* as in the short benches and in halfrange.inc.
VGRID   grid   0      PULSE(0 1 0 5n 5n 0 10n 1110)

.include halfrange.inc

* ============================================================================
* Three pixels
* ============================================================================
* PC is low at 9.06 us. Each pixel's held differential is read 1 us later and
* again 10 ms after that. The half-range pixel takes the photocurrent that
* halfrange.inc has found, the saturated one 1 uA.
.control
setplot const
let half = current
let worst = 0
let valid = 1
let dv = 0

* pixel 1 is the half-range one, 2 the dark and 3 the saturated
foreach pixel 1 2 3
  if $pixel = 2
    alterparam iph = 0
    reset
  end
  if $pixel = 3
    alterparam iph = 1u
    reset
  end
  tran 10n 10.011m 0 10u
  meas tran fdreset find v(xdut.fd) at=5.89u
  meas tran xreset find v(xdut.x) at=5.89u
  meas tran xsignal find v(xdut.x) at=8.89u
  meas tran n1held find v(xdut.n1) at=10.06u
  meas tran n2held find v(xdut.n2) at=10.06u
  meas tran n1later find v(xdut.n1) at=10010.06u
  meas tran n2later find v(xdut.n2) at=10010.06u
  meas tran xheld find v(xdut.x) at=10.06u
  meas tran xlater find v(xdut.x) at=10010.06u
  meas tran yheld find v(xdut.y) at=10.06u
  meas tran ylater find v(xdut.y) at=10010.06u
  meas tran fdheld find v(xdut.fd) at=10.06u
  meas tran fdlater find v(xdut.fd) at=10010.06u
  let range = xreset - 0.9
  let dv = 1000 * abs((n2later - n1later) - (n2held - n1held))

  * each pixel's own levels, for the leakage study
  set kind = half
  if $pixel = 2
    set kind = dark
  end
  if $pixel = 3
    set kind = saturated
  end
  echo "dv_mv_$kind = $&dv"
  echo "n1held_$kind = $&n1held"
  echo "n2held_$kind = $&n2held"
  echo "n1later_$kind = $&n1later"
  echo "n2later_$kind = $&n2later"
  echo "xheld_$kind = $&xheld"
  echo "xlater_$kind = $&xlater"
  echo "yheld_$kind = $&yheld"
  echo "ylater_$kind = $&ylater"
  echo "fdheld_$kind = $&fdheld"
  echo "fdlater_$kind = $&fdlater"

  if fdreset < 2.0
    echo "sequence check: FD reset level below 2.0 V"
    let valid = 0
  end
  if range < 0.2
    echo "sequence check: X reset level leaves under 0.2 V of range"
    let valid = 0
  end
  if $pixel = 1
    if abs((xreset - xsignal) / (range / 2) - 1) > 0.02
      echo "sequence check: signal off its half-range target by over 2 %"
      let valid = 0
    end
  end
  if $pixel = 3
    if (n1held + 0.1 < 0) | (n1held > 0.6)
      echo "sequence check: N1 is not at the clamped saturation level"
      let valid = 0
    end
  end
  if dv > worst
    let worst = dv
  end
end

let dv_mv = worst
if valid > 0
  print dv_mv
end
.endc

.end
