pump: boosted phases at the stated load, settling and start-up stress
* ----------------------------------------------------------------------------
* pump.sp   trimmed pump through the boosted phases
* ----------------------------------------------------------------------------
.include pump_clock.inc
.param vref=1.5 b0=0 b1=0 b2=0 b3=1 vstart=3.6 preset=1 enable=1 loads=0
.param ramp=0 tramp=1u ten=0.1u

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
.param tpd=0.4u tfd=1.6u ttx=2.8u tphase=1u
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
*    its regulated level in about 0.2 us, which is read over the last 0.2 us
*    of a 0.6 us run. Code 8 is run first, then the code that the level
*    points to, then twice the neighbour on the side of the target. As in a
*    production trim to a least level, the lowest level at or above the
*    target is kept, or the highest if none reaches it. A code already run is not
*    run again.
* 2. Boosted phases at the chosen code, from the same start as its search
*    run: PD reset 0.4 to 1.4 us, FD reset 1.6 to 2.6 us, transfer 2.8 to
*    3.8 us, then idle to 4.2 us.
* 3. Start-up and settling: VDD and VBOOST from 0 V, EN rising at 1.1 us
*    once VDD is up, the highest code.
* The search and phase runs start from rest (uic), with VBOOST held at its
* start level for the first 5 ns, and keep their waveforms from 20 ns on. The
* operating point of the enabled pump failed gmin and source stepping, and
* ngspice's transient fallback ran for minutes, once past 8 minutes.
.option klu
.control
* binary raw files write and read several times faster than ASCII ones
set filetype=binary

* Vectors made before the first run live in the const plot and so survive
* every destroy; those made later vanish with their plot.
* The target lies 0.13 V above the row's 3.9 V, because the PD reset phase
* ends up to 0.11 V under the level of the search (ss, 85 C), and the level
* of a code can come out anywhere within one pulse step (about 80 mV) above
* the divider's trip.
let target = 4.03
let step = (4.3 - 3.7) / 15
let code = 8
let last = -1
let ran1 = -1
let ran2 = -1
let ran3 = -1
let skip = 0
let best = -1
let take = 0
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
tran 0.5n 0.6u 20n 2n uic
meas tran level1 avg v(vboost) from=0.4u to=0.6u
write stress_trim1.raw
let level = level1
let take = 0
if level >= target
  if bestlevel < target
    let take = 1
  end
  if level < bestlevel
    let take = 1
  end
else
  if bestlevel < target
    if level > bestlevel
      let take = 1
    end
  end
end
if take = 1
  let best = code
  let bestlevel = level
end
let last = code
let ran1 = code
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
let skip = 0
if code = ran1
  let skip = 1
end
if skip = 1
  echo "trim search: code already run"
else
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
  tran 0.5n 0.6u 20n 2n uic
  meas tran level2 avg v(vboost) from=0.4u to=0.6u
  write stress_trim2.raw
  let level = level2
  let take = 0
  if level >= target
    if bestlevel < target
      let take = 1
    end
    if level < bestlevel
      let take = 1
    end
  else
    if bestlevel < target
      if level > bestlevel
        let take = 1
      end
    end
  end
  if take = 1
    let best = code
    let bestlevel = level
  end
  let last = code
  let ran2 = code
  let code = code + floor((target - level) / step + 0.5)
  if code = last
    if level < target
      let code = code + 1
    else
      let code = code - 1
    end
  end
  destroy all
end

* search pass 3
let code = max(0, min(15, code))
let skip = 0
if code = ran1
  let skip = 1
end
if code = ran2
  let skip = 1
end
if skip = 1
  echo "trim search: code already run"
else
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
  tran 0.5n 0.6u 20n 2n uic
  meas tran level3 avg v(vboost) from=0.4u to=0.6u
  write stress_trim3.raw
  let level = level3
  let take = 0
  if level >= target
    if bestlevel < target
      let take = 1
    end
    if level < bestlevel
      let take = 1
    end
  else
    if bestlevel < target
      if level > bestlevel
        let take = 1
      end
    end
  end
  if take = 1
    let best = code
    let bestlevel = level
  end
  let last = code
  let ran3 = code
  let code = code + floor((target - level) / step + 0.5)
  if code = last
    if level < target
      let code = code + 1
    else
      let code = code - 1
    end
  end
  destroy all
end

* search pass 4
let code = max(0, min(15, code))
let skip = 0
if code = ran1
  let skip = 1
end
if code = ran2
  let skip = 1
end
if code = ran3
  let skip = 1
end
if skip = 1
  echo "trim search: code already run"
else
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
  tran 0.5n 0.6u 20n 2n uic
  meas tran level4 avg v(vboost) from=0.4u to=0.6u
  write stress_trim4.raw
  let level = level4
  let take = 0
  if level >= target
    if bestlevel < target
      let take = 1
    end
    if level < bestlevel
      let take = 1
    end
  else
    if bestlevel < target
      if level > bestlevel
        let take = 1
      end
    end
  end
  if take = 1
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
end

let code = best
let trim_level_v = bestlevel
print code trim_level_v

* A pump that no code brings to 3.9 V cannot end a phase higher than its
* best level, so that level stands for vout_v and the run ends.
if bestlevel < 3.9
  echo "trim search: no code reaches 3.9 V"
  let vout_v = bestlevel
  print vout_v
  quit
end
let bit3 = floor(code / 8)
let bit2 = floor(code / 4) - 2 * bit3
let bit1 = floor(code / 2) - 2 * floor(code / 4)
let bit0 = code - 2 * floor(code / 2)
alterparam b0 = $&bit0
alterparam b1 = $&bit1
alterparam b2 = $&bit2
alterparam b3 = $&bit3

* Boosted phases, from the same start as the search run of the chosen code,
* so the pump has regulated by the PD reset phase.
let vfrom = 3.6 + 0.04 * code
alterparam vstart = $&vfrom
alterparam preset = 1
alterparam enable = 1
alterparam loads = 1
reset
tran 0.5n 4.2u 20n 2n uic
meas tran endpd find v(vboost) at=1.399u
meas tran endfd find v(vboost) at=2.599u
meas tran endtx find v(vboost) at=3.799u
meas tran lowest min v(vboost) from=0.4u to=0.5u
meas tran idlehigh max v(vboost) from=3.9u to=4.2u
meas tran idlelow min v(vboost) from=3.9u to=4.2u
let droop = lowest
let least = min(endpd, min(endfd, endtx))
let ripple_mv = 1000 * (idlehigh - idlelow)
write stress_phases.raw
destroy all

* Start-up at the highest code, the longest climb from enable: VDD ramps
* from 0 V in 1 us with EN low, so VBOOST follows through the precharge, and
* EN rises at 1.1 us. The run goes on until the pump has regulated at that
* code, where its gates see the most, and gives the settling from enable.
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 1
alterparam b3 = 1
alterparam preset = 0
alterparam enable = 0
alterparam loads = 0
alterparam ramp = 1
alterparam ten = 1.1u
reset
tran 0.5n 3.0u 0 2n
meas tran final avg v(vboost) from=2.8u to=3.0u
let low = 0.99 * final
meas tran reached when v(vboost)=$&low cross=last
let settle_us = 1e6 * (reached - 1.1e-6)
write stress_startup.raw

print droop settle_us ripple_mv
let vout_v = least
print vout_v
.endc

.end
