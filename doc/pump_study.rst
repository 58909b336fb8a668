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
     - boosted output, precharged to VDD while EN is low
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
  and each bottom plate is driven through two 1 um delay inverters and a
  tapered pair. With EN low both phases are low.
- Doubler: cross-coupled NMOS charge the flying capacitors from VDD, and
  output PMOS, in the output's well, pass each flying node to VBOOST. Their
  gates swing from 0 V to VBOOST through level shifters of their own, which
  fall before the bottom plate rises.
- Precharge: a PMOS from VDD to VBOOST, gated through a level shifter from
  EN, with its well on VBOOST.

The device widths scale with the flying capacitance Cf: cross-coupled NMOS
3 um per pF, output PMOS 16 um per pF and the last driver NMOS 0.3 um per
pF, with PMOS twice as wide.

2 Bench
=======

benches/pump.sp runs four transients at each corner and temperature. It
first searches the trim code: from 0.1 V under a code's nominal level the
pump climbs to its regulated level, which is read over 0.2 us; code 8 is
run first, then the code that the level points to, then the neighbour if
that lands nearer 4.0 V. The code nearest 4.0 V is kept, and if none lies
within 0.1 V the bench prints no vout_v, so the row fails rather than
judges a wrong number. It then runs the settling from enable (VBOOST
precharged to VDD), the boosted phases from the trimmed level, and the
start-up at the highest code with VDD ramping from 0 V in 2 us and EN
rising at 2.2 us. The post script benches/pump_stress.py reads all three
waveforms (doc/stress.rst).

The stated load is switched onto VBOOST from 0 V through 30 ohm: 128 pF at
the PD reset phase (RST and TG of 16 rows) and 64 pF at the FD reset and
transfer phases, each phase 1 us long, with 2 uA of buffer current. The
figures are given in the following table.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - vout_v
     - least VBOOST at the ends of the PD reset, FD reset and transfer phases
   * - ripple_mv
     - VBOOST peak to peak over the last 0.6 us of idle
   * - settle_us
     - from EN to the last crossing of 99 % of the final level
   * - droop
     - least VBOOST in the first 100 ns of the PD reset phase
   * - code, trim_level_v
     - the trim code used and its level in the search
   * - stress_gate_v, stress_drain_v, junction_fwd_v
     - worst over the settling, boosted-phase and start-up transients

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
ripple was 146 mV to 321 mV. No trial met the 0.4 V
junction limit, because every one is held back by the power-up case of
Section 4.2. The study therefore takes the least area among the trials
that meet every other constraint and names the junction limit as missed.
That is trial 3: two 15.93 pF flying capacitors (89.095 um square), a
466.3 pF reservoir (482.705 um square), one stage and a 20 MHz clock,
248,880 um2 of MIM. The 20 MHz clock also halves the time points of every
run against 40 MHz. The output PMOS are 254.88/0.5, the cross-coupled NMOS
47.79/0.5, and the pump holds 141 MOS devices, 19 resistors and 3 MIM
capacitors.


4 Figures at every point
========================

The figures of the chosen pump on its schematic, at every corner and
temperature of the locked table, are given in the following table. They
were printed by ``taskset -c 0,1 signoff sim signoff/pump.toml pump
--schematic``, which took 3 min 2 s on two cores for all nine points.

.. list-table::
   :header-rows: 1

   * - corner
     - code
     - vout_v (V)
     - droop (V)
     - ripple (mV)
     - settle (us)
     - gate (V)
     - drain (V)
     - junction (V)
   * - tt, -40 C
     - 5
     - 3.980
     - 3.140
     - 6.4
     - 0.39
     - 4.74
     - 4.73
     - 1.15
   * - tt, 27 C
     - 6
     - 4.039
     - 3.156
     - 6.3
     - 0.39
     - 4.69
     - 4.69
     - 1.07
   * - tt, 85 C
     - 5
     - 3.963
     - 3.167
     - 6.1
     - 0.44
     - 4.68
     - 4.68
     - 0.98
   * - ss, -40 C
     - 6
     - 3.993
     - 3.177
     - 8.1
     - 0.39
     - 4.72
     - 4.67
     - 1.15
   * - ss, 27 C
     - 6
     - 3.994
     - 3.072
     - 8.0
     - 0.39
     - 4.74
     - 4.68
     - 1.06
   * - ss, 85 C
     - 5
     - 3.950
     - 3.031
     - 7.8
     - 0.44
     - 4.71
     - 4.71
     - 0.97
   * - ff, -40 C
     - 5
     - 3.982
     - 3.213
     - 5.2
     - 0.40
     - 4.78
     - 4.78
     - 1.16
   * - ff, 27 C
     - 5
     - 3.976
     - 3.198
     - 5.1
     - 0.40
     - 4.67
     - 4.65
     - 1.07
   * - ff, 85 C
     - 4
     - 3.916
     - 3.210
     - 5.0
     - 0.40
     - 4.69
     - 4.69
     - 0.99

4.1 Rows
--------

boost (at least 3.9 V) is met at every point on the schematic, worst
3.916 V at ff, 85 C, where the code nearest 4.0 V regulates at 3.99 V and
the PD reset phase ends 72 mV lower. The stretch rows are met too: the
window (3.9 V to 4.1 V), ripple (at most 20 mV, worst 8.1 mV) and settling
(at most 5 us, worst 0.44 us). The rows are judged on the extracted netlist
only once pump_boost is drawn, so signoff/pending keeps pump:spec:boost*
with these figures.

4.2 Device stress
-----------------

Gate stress (at most 5.5 V) is 4.67 V to 4.78 V and drain-to-source (at
most 10.5 V) 4.65 V to 4.78 V, both at the start-up transient. The junction
row (at most 0.4 V) is missed at every point, 0.97 V to 1.16 V, and only at
power-up: while VDD ramps from 0 V, the precharge PMOS, whose well is
VBOOST, conducts through its VDD junction until VDD passes its threshold.
The figure is taken between the device's terminals and so includes the
models' body resistance. In the settling and boosted-phase transients the
worst junction is 0.26 V to 0.35 V, on the level shifters of the output
PMOS gates, which are read from the same runs with licop.stress.

The three stress rows are stretch rows of signoff/pump.toml until the
layout exists, because a row with no layout can only stand with a pending
row, and the pending list takes no new rows but tool rows. The junction
row is the open item of the circuit (finding K6 of doc/design_review.rst).
