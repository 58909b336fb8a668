pump: boosted phases at the stated load, settling and start-up stress
* ----------------------------------------------------------------------------
* pump.sp   trimmed pump through the boosted phases
* ----------------------------------------------------------------------------
.include pump_clock.inc
.param vref=1.5 b0=0 b1=0 b2=0 b3=1 vstart=3.6 preset=1 enable=1 loads=0
.param ramp=0 tramp=2u ten=0.1u

* ============================================================================
* Supplies, clock and trim
* ============================================================================
VDD     vdd   0 PWL(0 {vdd*(1-ramp)} {tramp} {vdd})
* VREF, the clock and the trim bits come from circuits on VDD, so they ramp
* with it. A full clock on a pump without VDD lifted its latch nodes 0.5 V
* past VDD through the gate capacitance.
VREF    vref  0 PWL(0 {vref*(1-ramp)} {tramp} {vref})
VCLKF   clkf  0 PULSE(0 1 0 1n 1n {0.5/fclk-1n} {1/fclk})
BCLK    clk   0 V = {v(clkf) * v(vdd)}
VEN     en    0 PWL(0 {vdd*enable} {ten} {vdd*enable} {ten+2n} {vdd})
VT0     t0    0 PWL(0 {vdd*b0*(1-ramp)} {tramp} {vdd*b0})
VT1     t1    0 PWL(0 {vdd*b1*(1-ramp)} {tramp} {vdd*b1})
VT2     t2    0 PWL(0 {vdd*b2*(1-ramp)} {tramp} {vdd*b2})
VT3     t3    0 PWL(0 {vdd*b3*(1-ramp)} {tramp} {vdd*b3})
XDUT    vdd 0 vboost en clk vref t0 t1 t2 t3 pump_boost

* VBOOST is held at vstart for the first 5 ns of a run, so a run can start
* from a regulated level or from 0 V
VPRE    vpre  0 {vstart}
VPREON  preon 0 PWL(0 {preset} 5n {preset} 5.1n 0)
SPRE    vboost vpre preon 0 preswitch
.model preswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* ============================================================================
* Stated load
* ============================================================================
* RST and TG of 16 rows (128 pF) rise onto VBOOST in the PD reset phase and
* RST or TG alone (64 pF) in the FD reset and transfer phases, through the
* drivers' pull-ups (about 30 ohm for 32 lines), and fall back to 0 V in
* between. 2 uA stands for the static current of the VBOOST-side buffers.
.param tpd=0.5u tfd=1.8u ttx=3.1u tphase=1u
VPDON   pdon  0 PWL(0 0 {tpd} 0 {tpd+1n} {loads} {tpd+tphase} {loads} {tpd+tphase+1n} 0)
VHON    hon   0 PWL(0 0 {tfd} 0 {tfd+1n} {loads} {tfd+tphase} {loads} {tfd+tphase+1n} 0
+                     {ttx} 0 {ttx+1n} {loads} {ttx+tphase} {loads} {ttx+tphase+1n} 0)
SPD     vboost lpd  pdon 0 loadswitch
SPDOFF  lpd    0    pdon 0 dropswitch
SH      vboost lh   hon  0 loadswitch
SHOFF   lh     0    hon  0 dropswitch
CPD     lpd    0    128p
CH      lh     0    64p
IBUF    vboost 0    2u
.model loadswitch sw vt=0.5 vh=0.1 ron=30 roff=1e12
.model dropswitch sw vt=0.5 vh=-0.1 ron=1e12 roff=30

* ============================================================================
* Runs
* ============================================================================
* 1. Trim search: from 0.1 V under a code's nominal level the pump climbs to
*    its regulated level, which is read over the last 0.2 us. Code 8 is run
*    first, then the code that the level points to, then its neighbour if
*    that lands nearer 4.0 V.
* 2. Settling: VBOOST precharged to VDD, EN rises at 0.1 us.
* 3. Boosted phases from the regulated level: PD reset 0.5 to 1.5 us, FD
*    reset 1.8 to 2.8 us, transfer 3.1 to 4.1 us, then idle to 5.1 us.
* 4. Start-up stress: VDD and VBOOST from 0 V, EN rising once VDD is up, the
*    highest code.
.option klu
.control
set filetype=ascii

* Vectors made before the first run live in the const plot and so survive
* every destroy; those made later vanish with their plot.
let target = 4.0
let step = (4.3 - 3.7) / 15
let code = 8
let last = -1
let best = -1
let bestgap = 10
let bestlevel = 0
let level = 0
let vfrom = 0
let bit0 = 0
let bit1 = 0
let bit2 = 0
let bit3 = 0
let low = 0
let settle_us = 0
let least = 0
let ripple_mv = 0
let droop = 0
let vout_v = 0

* search pass 1
let code = max(0, min(15, code))
let bit3 = floor(code / 8)
let bit2 = floor(code / 4) - 2 * bit3
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit0 = code - 2 * floor(code / 2)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam b3 = $&bit3
let vfrom = 3.6 + 0.04 * code
alterparam vstart = $&vfrom
alterparam preset = 1
alterparam enable = 1
alterparam loads = 0
reset
tran 0.5n 1u 0 2n
meas tran level1 avg v(vboost) from=0.8u to=1u
let level = level1
if abs(level - target) < bestgap
  let bestgap = abs(level - target)
  let best = code
  let bestlevel = level
end
let last = code
let code = code + floor((target - level) / step + 0.5)
if code = last
  if level < target
    let code = code + 1
  else
    let code = code - 1
  end
end
destroy all

* search pass 2
let code = max(0, min(15, code))
let bit3 = floor(code / 8)
let bit2 = floor(code / 4) - 2 * bit3
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit0 = code - 2 * floor(code / 2)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam b3 = $&bit3
let vfrom = 3.6 + 0.04 * code
alterparam vstart = $&vfrom
alterparam preset = 1
alterparam enable = 1
alterparam loads = 0
reset
tran 0.5n 1u 0 2n
meas tran level2 avg v(vboost) from=0.8u to=1u
let level = level2
if abs(level - target) < bestgap
  let bestgap = abs(level - target)
  let best = code
  let bestlevel = level
end
let last = code
let code = code + floor((target - level) / step + 0.5)
if code = last
  if level < target
    let code = code + 1
  else
    let code = code - 1
  end
end
destroy all

* search pass 3
let code = max(0, min(15, code))
let bit3 = floor(code / 8)
let bit2 = floor(code / 4) - 2 * bit3
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit0 = code - 2 * floor(code / 2)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam b3 = $&bit3
let vfrom = 3.6 + 0.04 * code
alterparam vstart = $&vfrom
alterparam preset = 1
alterparam enable = 1
alterparam loads = 0
reset
tran 0.5n 1u 0 2n
meas tran level3 avg v(vboost) from=0.8u to=1u
let level = level3
if abs(level - target) < bestgap
  let bestgap = abs(level - target)
  let best = code
  let bestlevel = level
end
let last = code
let code = code + floor((target - level) / step + 0.5)
if code = last
  if level < target
    let code = code + 1
  else
    let code = code - 1
  end
end
destroy all

let code = best
let trim_level_v = bestlevel
print code trim_level_v
let bit3 = floor(code / 8)
let bit2 = floor(code / 4) - 2 * bit3
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit0 = code - 2 * floor(code / 2)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam b3 = $&bit3

* settling
alterparam preset = 0
alterparam enable = 0
alterparam loads = 0
reset
tran 0.5n 2.5u 0 2n
meas tran final avg v(vboost) from=2.3u to=2.5u
let low = 0.99 * final
meas tran reached when v(vboost)=$&low cross=last
let settle_us = 1e6 * (reached - 0.1e-6)
write stress_settle.raw
destroy all

* boosted phases
alterparam vstart = $&bestlevel
alterparam preset = 1
alterparam enable = 1
alterparam loads = 1
reset
tran 0.5n 5.1u 0 2n
meas tran endpd find v(vboost) at=1.499u
meas tran endfd find v(vboost) at=2.799u
meas tran endtx find v(vboost) at=4.099u
meas tran lowest min v(vboost) from=0.5u to=0.6u
meas tran idlehigh max v(vboost) from=4.5u to=5.1u
meas tran idlelow min v(vboost) from=4.5u to=5.1u
let droop = lowest
let least = min(endpd, min(endfd, endtx))
let ripple_mv = 1000 * (idlehigh - idlelow)
write stress_phases.raw
destroy all

* start-up stress at the highest code: VDD ramps from 0 V in 2 us with EN
* low, so VBOOST follows through the precharge, and EN rises at 2.2 us
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
alterparam preset = 0
alterparam enable = 0
alterparam loads = 0
alterparam ramp = 1
alterparam ten = 2.2u
reset
tran 0.5n 3.5u 0 2n
write stress_startup.raw

print droop settle_us ripple_mv
if bestgap < 0.1
  let vout_v = least
  print vout_v
else
  echo "trim search: no code within 0.1 V of 4.0 V"
end
.endc

.end
