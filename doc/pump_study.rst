.. ----------------------------------------------------------------------------
.. pump_study.rst   RST/TG boost pump circuit and sizing study
.. ----------------------------------------------------------------------------

=====================================
RST/TG boost pump: circuit and sizing
=====================================

1 Design
========

pump_boost lifts the high level of the RST and TG lines to VBOOST, trimmed
to about 4.0 V, from the 3.3 V supply. It is a cross-coupled voltage doubler
with MIM flying capacitors and a MIM reservoir, regulated by pulse skipping.
Two comparators watch one resistor divider on VBOOST: one a tap chosen by
the 4-bit trim code, the other a fixed over-voltage tap. Each comparator is
a continuous amplifier followed by a transmission-gate latch that follows
it while CLK is high, and the clock reaches the flying capacitors, while
CLK is low, only when both taps were below VREF. The schematic,
cells/pump_boost.spice, is written by licop.pump_circuit from the sizes
that the study of Section 3 chose. Every element in it is a kit device.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - port
     - use
   * - VDD, VSS
     - 3.3 V supply and ground
   * - VBOOST
     - boosted output, precharged to VDD less a native threshold while EN is
       low
   * - EN
     - enable, 3.3 V logic
   * - CLK
     - master clock from outside (the study chose its frequency)
   * - VREF
     - 1.5 V reference from outside
   * - T0 to T3
     - trim code, T0 the least significant bit

The blocks are the following.

- Divider: res_high_po_0p35 segments, 1.2 Mohm in all (about 3.3 uA at
  4 V). Code c sets 3.7 V + c x 40 mV nominally, and the over-voltage tap
  stops the clock above 4.55 V. A tree of NMOS switches puts tap 15 - c on
  the comparator.
- Comparators: an NMOS pair with a mirror load, biased at about 3 uA from a
  poly resistor, then two inverters and a transmission-gate latch.
- Clock path: a transmission gate passes the inverted clock while both
  comparators and EN allow it, a NOR pair makes two non-overlapping phases,
  and each bottom plate is driven through four 1 um delay inverters and a
  tapered pair. With EN low both phases are low.
- Doubler: cross-coupled NMOS charge the flying capacitors from VDD, and
  output PMOS, in the output's well, pass each flying node to VBOOST. Their
  gates swing from 0 V to VBOOST through level shifters of their own, which
  fall before the bottom plate rises.
- Precharge: two native NMOS (nfet_05v0_nvt, 10/0.9, the binned size) from
  VDD to VBOOST, gated by the inverse of EN. They hold only n+ junctions on
  the substrate, so nothing forward biases while VDD comes up with EN low
  and VBOOST at 0 V (finding K6 of doc/design_review.rst). With EN high
  and VDD settled their gates are at 0 V and both ends are at 3.3 V or
  above, so they are off. With EN high during the ramp the precharge is
  off as well, and the output PMOS junctions are forward biased past
  junction_fwd (failing), so EN is held low until VDD has settled.

The device widths scale with the flying capacitance Cf: cross-coupled NMOS
3 um per pF, output PMOS 16 um per pF and the last driver NMOS 0.3 um per
pF, with PMOS twice as wide.

2 Bench
=======

benches/pump.sp runs four transients at each corner and temperature. It
first searches the trim code: from 0.1 V under a code's nominal level the
pump climbs to its regulated level in about 0.2 us, which is read over the
last 0.2 us of a 0.6 us run; code 8 is run first, then the code that the
level points to, then twice the neighbour on the side of the target. As in
a production trim to a least level, the lowest level at or above the target
of 4.03 V is kept, or the highest if none reaches it. The target lies
0.13 V above the row's 3.9 V, because the PD reset phase ends up to 0.11 V
under the level of the search (ss, 85 C), and a code's level can come out
anywhere within one pulse step (about 80 mV) above the divider's trip
(finding N8 of doc/design_review.rst). If no code reaches 3.9 V, the best
level of the search stands for vout_v and the run ends there, because no
phase can end higher than that level. It then runs the boosted phases at
the chosen code, and the start-up at the highest code with VDD ramping from
0 V in 1 us, EN rising at 1.1 us and the run going on to 3 us, where the
pump has regulated at that code. The start-up run also gives the settling
from enable, because the highest code has the longest climb from the
precharge level; in the circuit step the settling had a run of its own at
the chosen code. VREF, the clock and the trim bits ramp with VDD, because they
come from circuits on VDD. The post script benches/pump_stress.py reads
the waveforms of every run of the deck, written as binary raw files
(doc/stress.rst).

The stated load is switched onto VBOOST from 0 V through 30 ohm: 128 pF at
the PD reset phase (RST and TG of 16 rows) and 64 pF at the FD reset and
transfer phases, each phase 1 us long with 0.2 us between them (PD reset
from 0.4 us, FD reset from 1.6 us, transfer from 2.8 us, idle from 3.8 us
to 4.2 us), with 2 uA of buffer current. The boosted-phase run starts as
the search run of its code did, so the pump has regulated by the PD reset
phase. The search and boosted-phase runs start from rest (uic) with VBOOST
held at its start level for 5 ns and keep their waveforms from 20 ns on,
because ngspice finds no operating point for the enabled pump by gmin or
source stepping, and its transient fallback could run for minutes (finding
N10 of doc/design_review.rst). The
figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - vout_v
     - least VBOOST at the ends of the PD reset, FD reset and transfer phases
   * - ripple_mv
     - VBOOST peak to peak over the last 0.3 us of idle, a window that holds
       no regulation pulse
   * - settle_us
     - from EN to the last crossing of 99 % of the final level, at the
       highest code in the start-up run
   * - droop
     - least VBOOST in the first 100 ns of the PD reset phase
   * - code, trim_level_v
     - the trim code used and its level in the search
   * - stress_gate_v, stress_drain_v, junction_fwd_v
     - worst over the trim search, settling, boosted-phase and start-up
       transients

tests/test_pump_bench.py compares the droop at tt, 27 C with charge
sharing, C_res V0 / (C_res + 128 pF), within 0.1 V, which is under half of
what a load of half or twice the stated one would move it.

3 Sizing study
==============

licop.pump_study sizes the pump with Optuna (TPE sampler, seed 5, 16
trials, the feasibility point of the plan enqueued as trial 0). It varies
the flying capacitance (3 pF to 20 pF), the reservoir (300 pF to 1.5 nF),
the number of doubler stages (one or two) and the clock (20, 30 or
40 MHz), and minimises the drawn MIM area. Each trial writes its schematic
and runs benches/pump.sp at ss, -40 C, ss, 85 C and ff, -40 C through
licop.spice, one ngspice thread per run and six runs at a time. A trial
must reach vout_v of 3.92 V or more, ripple of 20 mV or less and the three
stress limits at all three points. The study was run with::

   python -m licop.pump_study --trials 16 --jobs 6 --seed 5 --write

and took 18 min 42 s on six cores. Its records are kept in
tests/cases/pump_study_trials.json, and ``python -m licop.pump_study
--records tests/cases/pump_study_trials.json`` prints the table and the
choice again. The trials are given in the following table, with the worst
of each figure over the three points (a dash where a run gave none).

.. list-table::
   :header-rows: 1

   * - trial
     - Cf (pF)
     - reservoir (pF)
     - stages
     - clock (MHz)
     - MIM (um2)
     - vout_v
     - ripple (mV)
     - gate (V)
     - junction (V)
   * - 0
     - 5
     - 750
     - 1
     - 40
     - 379783
     - 3.501
     - 116.3
     - 4.33
     - 1.18
   * - 1
     - 4.57
     - 1218.3
     - 2
     - 40
     - 663633
     - -
     - -
     - -
     - -
   * - 2
     - 8.02
     - 483.7
     - 1
     - 20
     - 249682
     - 3.648
     - 6.4
     - 4.64
     - 1.15
   * - 3
     - 15.93
     - 466.3
     - 1
     - 20
     - 248880
     - 3.950
     - 6.5
     - 4.78
     - 1.15
   * - 4
     - 4.97
     - 474.4
     - 2
     - 40
     - 296566
     - -
     - -
     - -
     - -
   * - 5
     - 18.55
     - 406.3
     - 2
     - 30
     - 425365
     - -
     - 252.5
     - 4.90
     - 2.20
   * - 6
     - 8.98
     - 300.8
     - 2
     - 20
     - 257872
     - -
     - 320.8
     - 4.74
     - 1.76
   * - 7
     - 15.64
     - 1324.6
     - 2
     - 20
     - 849514
     - 3.596
     - 146.4
     - 5.13
     - 1.92
   * - 8
     - 3.87
     - 1262.3
     - 1
     - 20
     - 634756
     - 3.662
     - 95.5
     - 4.29
     - 1.23
   * - 9
     - 3.08
     - 382
     - 1
     - 30
     - 193925
     - 3.008
     - 280.7
     - 4.33
     - 1.14
   * - 10
     - 18.83
     - 856.2
     - 1
     - 30
     - 446677
     - 3.985
     - 3.6
     - 4.75
     - 1.20
   * - 11
     - 12.33
     - 698.4
     - 2
     - 20
     - 496782
     - -
     - 215.9
     - 5.12
     - 1.91
   * - 12
     - 16.4
     - 640.6
     - 1
     - 30
     - 336476
     - 3.991
     - 4.8
     - 4.73
     - 1.17
   * - 13
     - 16.65
     - 308
     - 1
     - 20
     - 170478
     - 3.835
     - 9.6
     - 4.72
     - 1.13
   * - 14
     - 11.28
     - 792
     - 1
     - 30
     - 407046
     - 3.893
     - 3.9
     - 4.46
     - 1.19
   * - 15
     - 11.62
     - 440.4
     - 1
     - 30
     - 231634
     - 3.855
     - 7.0
     - 4.67
     - 1.15

No two-stage trial met the rows. At the slow corner their level stayed
out of the window of the codes or never settled, and where they ran their
ripple was 146 mV to 321 mV. No trial met the 0.4 V junction limit,
because every one was held back at power-up by the PMOS precharge of that
time (finding K6 of doc/design_review.rst). The study therefore takes the least area among the trials
that meet every other constraint and names the junction limit as missed.
That is trial 3: two 15.93 pF flying capacitors (89.095 um square), a
466.3 pF reservoir (482.705 um square), one stage and a 20 MHz clock,
248,880 um2 of MIM. The 20 MHz clock also halves the time points of every
run against 40 MHz. The output PMOS are 254.88/0.5, the cross-coupled NMOS
47.79/0.5, and the pump held 141 MOS devices, 19 resistors and 3 MIM
capacitors.

The trials ran with the circuit and bench of that time: a PMOS precharge,
a 2 us supply ramp, 1 us trim runs, a search that kept the code nearest
4.0 V, and 5.1 us of boosted phases. Their records stand as run. The
study's ripple figure, read in idle only, did not show the pulse step that
finding N8 of doc/design_review.rst describes, so it favoured reservoirs
far smaller than the plan's 140 times Cf. Since then the layout has rounded the capacitors to
whole 30 um MIM unit cells (two of 9 cells, 16.36 pF, and a reservoir of
256 cells, 465.42 pF), the precharge has become two native NMOS, the enable
inverter that drives them is 2/4 um, each bottom plate has four delay
inverters instead of two, the level shifters' PMOS pair is 2 um instead of
1 um (findings N4, N5 and N9 of doc/design_review.rst), devices wider than
a band of the layout are written as parallel fingers, and the bench has
been shortened for the sign-off time (Section 2). Section 4 gives the
figures of the pump as it is now.


4 Figures at every point
========================

The figures of the pump as it is now (the drawn capacitor sizes and the
circuit changes of Section 3) on its schematic, at every corner and
temperature of the locked table, are given in the following table. They
were printed by ``signoff sim signoff/pump.toml pump --schematic`` on two
cores. The drain-to-source stress equals the gate stress at every point.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - vout_v (V)
     - droop (V)
     - ripple (mV)
     - settle (us)
     - gate (V)
     - junction (V)
   * - tt, -40 C
     - 5
     - 3.951
     - 3.186
     - 3.2
     - 1.31
     - 4.81
     - 0.408
   * - tt, 27 C
     - 6
     - 4.031
     - 3.190
     - 3.2
     - 1.51
     - 4.73
     - 0.356
   * - tt, 85 C
     - 7
     - 4.062
     - 3.197
     - 3.1
     - 1.71
     - 4.75
     - 0.333
   * - ss, -40 C
     - 7
     - 4.029
     - 3.155
     - 4.1
     - 1.25
     - 4.73
     - 0.401
   * - ss, 27 C
     - 6
     - 4.002
     - 3.103
     - 4.0
     - 1.46
     - 4.73
     - 0.357
   * - ss, 85 C
     - 7
     - 4.053
     - 3.111
     - 4.0
     - 1.66
     - 4.72
     - 0.337
   * - ff, -40 C
     - 5
     - 3.980
     - 3.262
     - 2.6
     - 1.31
     - 4.79
     - 0.435
   * - ff, 27 C
     - 6
     - 4.018
     - 3.264
     - 2.6
     - 1.51
     - 4.76
     - 0.358
   * - ff, 85 C
     - 6
     - 4.018
     - 3.292
     - 2.5
     - 1.73
     - 4.76
     - 0.333

4.1 Rows
--------

boost (at least 3.9 V) is met at the ends of the load phases at every
point on the schematic, worst 3.951 V at tt, -40 C. The window (3.9 V to
4.1 V) and settling (at most 5 us, worst 1.73 us) are met as well. The
ripple row (at most 20 mV) is missed, because in steady regulation every
pulse lifts VBOOST by a pulse step (finding N8 of doc/design_review.rst).
Its 4.1 mV is read in idle, where no pulse falls. The rows are signed off
on the extracted pump, whose figures are given in doc/pump.rst, Section 4.

4.2 Device stress
-----------------

Gate stress (at most 5.5 V) is 4.72 V to 4.81 V, on the level shifters of
the output PMOS gates. The junction row (at most 0.4 V) reads 0.333 V to
0.435 V on the schematic and is over the limit at three points. At ss and
tt, -40 C (0.401 V and 0.408 V) it is a level shifter's released output
going below ground when the other output falls. At ff, -40 C (0.435 V) it
is the middle node of the NOR stack of phase 1, 6 ns after the 20 ns from
which a run that starts from rest keeps its waveforms. The extracted pump
reads 0.314 V to 0.368 V at the same nine points, because its wiring adds
capacitance to VSS on those nodes. The margin that the signed-off row
holds therefore rests on the drawn wiring (finding N11 of
doc/design_review.rst).
