* ----------------------------------------------------------------------------
* halfrange.inc   photocurrent for a half-range signal at X
* ----------------------------------------------------------------------------
* The range runs from the X reset level down to the 0.9 V capacitor knee and
* is known only once the corner has run. A dark pass and three secant passes
* over the sampling phases set iph, and the deck's own run checks the result.
* The dark pixel already carries a step of its own, so plain scaling from one
* guess would converge too slowly.

* Vectors made before the first run live in the const plot, so they are kept
* from one pass to the next. Those made later vanish with their plot.
.control
let current = 0
let previous = 0
let previous_step = 0
let target = 0
let step = 0
let slope = 0
alterparam iph = 0
reset
tran 1n 9.2u 0 10n
meas tran xreset find v(xdut.x) at=5.89u
meas tran xsignal find v(xdut.x) at=8.89u
let previous_step = xreset - xsignal
let current = 2n

repeat 3
  alterparam iph = $&current
  reset
  tran 1n 9.2u 0 10n
  meas tran xreset find v(xdut.x) at=5.89u
  meas tran xsignal find v(xdut.x) at=8.89u
  let target = (xreset - 0.9) / 2
  let step = xreset - xsignal
  let slope = 0
  if abs(current - previous) > 1e-15
    let slope = (step - previous_step) / (current - previous)
  end
  let previous = current
  let previous_step = step
  if slope > 0
    let current = current + (target - step) / slope
  end
  if current < 0
    let current = 0
  end
end

alterparam iph = $&current
reset
.endc
