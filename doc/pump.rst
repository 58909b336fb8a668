.. ----------------------------------------------------------------------------
.. pump.rst   RST/TG boost charge pump datasheet
.. ----------------------------------------------------------------------------

=========================
RST/TG boost charge pump
=========================

1 Design
========

pump_boost lifts the high level of the RST and TG lines to VBOOST, trimmed
to about 4.0 V, from the 3.3 V supply. It is a cross-coupled voltage
doubler with two MIM flying capacitors and a MIM reservoir, regulated by
pulse skipping. Comparator A lets one pump pulse through for each clock
cycle in which the tap that the 4-bit trim code selects lies below VREF,
and comparator B stops the clock above 4.55 V whatever the code. A native
NMOS precharges VBOOST from VDD while EN is low. The circuit, its sizing
study and its schematic-level figures are given in doc/pump_study.rst.
This datasheet covers the drawn pump and its sign-off on the extracted
netlist.

The ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - use
   * - VDD
     - supply
     - 3.3 V
   * - VSS
     - supply
     - ground and substrate, through the pump's own p+ ring
   * - VBOOST
     - output
     - boosted level, about VDD less a native threshold while EN is low
   * - EN
     - input
     - enable, 3.3 V logic; held low until VDD has settled
   * - CLK
     - input
     - 20 MHz master clock
   * - VREF
     - input
     - 1.5 V reference
   * - T0 to T3
     - input
     - trim code, T0 the least significant bit; code c sets 3.7 V + c x 40 mV
       at the divider

2 Layout
========

licop.blocks.pump draws the whole cell from cells/pump_boost.spice with
the primitives. The MIM capacitors take almost all of the area, so the cell
is an array of 30 um by 30 um MIM unit cells (1.818 pF each in the kit's
model) above a strip that holds every transistor and resistor. The floorplan
is shown in the following figure, drawn from the built GDS by
doc/plot_pump.py (``make doc``).

.. image:: pump_floorplan.png
   :width: 90%

The flying capacitors take two blocks of 3 by 3 cells at the lower left,
next to the switches, and the reservoir fills the rest of the array. The
cells of one capacitor share one met3 bottom plate and one met4 top plate,
which join across the 1.5 um gaps. Between two capacitors the gap keeps
their met3 plates 1.2 um apart (capm.2b). The bottom plate is the driven
side of each flying capacitor (its parasitic to the substrate loads the
driver and not the flying node), and the reservoir's bottom plate is VSS.
Each plate comes down to its track in the strip as an 8 um wide run on its
own metal, met4 through a met3 landing.

The strip holds one x slot per transistor finger, so every terminal rises
or falls as a straight met1 line to the met2 track of its net. The
schematic gives every device wider than its band as parallel fingers (the
output PMOS as eight of 31.86 um, the cross-coupled NMOS as two of
23.895 um), so each device line is drawn as one finger and its junctions
match the drawn ones. The NMOS and the poly resistors stand in
the substrate band, the PMOS in one band for each well (VDD and VBOOST),
and an n tap heads every 10 um of PMOS in a well, as does a p tap in the
substrate band. The NMOS stand at the upper edge of their band and the
signal tracks start there, which keeps the lines of small devices short
(Section 6). The divider and the bias resistor are chains of
res_high_po_0p35 segments of at most 19.84 um (doc/primitives.rst), which
LVS merges back into the schematic's resistors. One p+ ring around the
strip ties the substrate, and VSS joins it on its left side.

The area of each part is given in the following table, as printed by
``python3 doc/plot_pump.py build/gds/pump_boost.gds``.

.. list-table::
   :header-rows: 1

   * - part
     - size
     - area
   * - cell
     - 367.7 um x 859.7 um
     - 316,092 um2
   * - MIM array, 274 unit cells
     - 345.0 um x 786.0 um
     - 271,170 um2 (246,600 um2 of capm)
   * - strip of switches, logic and resistors, with its ring
     - 367.3 um x 70.4 um
     - 25,862 um2

3 Sizes drawn
=============

The capacitors of the sizing study are rounded to whole unit cells, and the
schematic carries the drawn sizes (w = l = 30 um, m cells). The study's
figures were run again at the rounded sizes at schematic level
(doc/pump_study.rst, Section 4). The rounding is given in the following
table.

.. list-table::
   :header-rows: 1

   * - capacitor
     - study
     - drawn
   * - XCF1A, XCF1B (each)
     - 15.93 pF
     - 9 cells, 16.36 pF
   * - XCRES
     - 466.3 pF
     - 256 cells, 465.42 pF

The extracted pump holds 170 MOS instances, one for each device line of the
schematic, 122 poly resistor segments, 274 MIM cells and 2,186 wiring
capacitors. tests/test_pump_layout.py fails if the extracted
pump holds more than 170 MOS instances, the number with which its sign-off
was timed (Section 5).

4 Sign-off
==========

``signoff run signoff/pump.toml`` checks DRC in both decks, LVS with pins
and device sizes, extraction, and the rows of the locked pump table on the
extracted netlist at tt, ss and ff and at -40, 27 and 85 C. The bench is
benches/pump.sp (doc/pump_study.rst, Section 2). Its post script reads the
device stress from every transient of the deck, including the enable
transient and the start-up at the highest code (doc/stress.rst).

``taskset -c 0,1 signoff run signoff/pump.toml`` ended in SIGNOFF PASS,
with DRC clean in both decks, LVS matched, every gating row met and both
faults caught. Its figures at the nine points are given in the following
table. The code is chosen at each corner and temperature; a code held over
temperature is not covered. The drain-to-source stress equals the gate
stress at every point (4.45 V to 4.85 V against 10.5 V).

.. list-table::
   :header-rows: 1

   * - corner
     - temp (C)
     - code
     - trimmed level (V)
     - vout_v (V)
     - droop (V)
     - settle_us
     - ripple_mv
     - gate (V)
     - junction (V)
   * - tt
     - -40
     - 7
     - 4.203
     - 4.134
     - 3.343
     - 1.61
     - 3.0
     - 4.82
     - 0.362
   * - tt
     - 27
     - 6
     - 4.114
     - 4.106
     - 3.271
     - 1.76
     - 3.0
     - 4.77
     - 0.335
   * - tt
     - 85
     - 6
     - 4.119
     - 4.075
     - 3.274
     - 1.76
     - 2.9
     - 4.46
     - 0.314
   * - ss
     - -40
     - 5
     - 4.056
     - 4.042
     - 3.148
     - 1.61
     - 3.8
     - 4.80
     - 0.368
   * - ss
     - 27
     - 6
     - 4.105
     - 4.065
     - 3.184
     - 1.76
     - 3.7
     - 4.75
     - 0.345
   * - ss
     - 85
     - 5
     - 4.073
     - 3.945
     - 3.158
     - 1.76
     - 3.6
     - 4.45
     - 0.323
   * - ff
     - -40
     - 3
     - 4.067
     - 3.965
     - 3.305
     - 1.61
     - 2.4
     - 4.85
     - 0.364
   * - ff
     - 27
     - 6
     - 4.122
     - 4.116
     - 3.349
     - 1.76
     - 2.4
     - 4.80
     - 0.338
   * - ff
     - 85
     - 6
     - 4.127
     - 4.102
     - 3.352
     - 1.76
     - 2.4
     - 4.48
     - 0.315

The rows are judged as follows.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst
     - where
     - status
   * - boost
     - at least 3.9 V
     - 3.945 V
     - ss, 85 C
     - met at the ends of the three load phases; between pulses in steady
       regulation below 3.9 V at ss, 85 C and ff, -40 C (failing)
   * - vout_window (stretch)
     - 3.9 V to 4.1 V
     - 4.134 V
     - tt, -40 C
     - missed at 4 of 9 points
   * - ripple (stretch)
     - at most 20 mV
     - 3.8 mV
     - ss, -40 C
     - missed: in steady regulation every pulse lifts VBOOST by a pulse step
       (finding N8); the 0.3 us idle window, 2 mV to 4 mV, holds no pulse
   * - vout_window_high (stretch)
     - at most 4.1 V
     - -
     - -
     - not built: no bench prints pump.vout_max_v yet, and signoff notes
       the row as not measured (item:vout_window_high of signoff/pending)
   * - settling (stretch)
     - at most 5 us
     - 1.76 us
     - ff, 27 C
     - met
   * - stress_gate
     - at most 5.5 V
     - 4.85 V
     - ff, -40 C
     - met
   * - stress_drain
     - at most 10.5 V
     - 4.85 V
     - ff, -40 C
     - met
   * - junction_fwd
     - at most 0.4 V
     - 0.368 V
     - ss, -40 C
     - met

Row boost holds at the ends of the three load phases. These begin 0.4 us
into a run that starts 0.1 V under the code's level, shortly after VBOOST
has climbed to it, and not in steady regulation. In steady idle regulation
with the stated 2 uA, VBOOST decays between regulation pulses and falls
below 3.9 V before a pulse at ss, 85 C and ff, -40 C, so the row fails at
those two points. The level of a code comes out
anywhere within one pulse step (about 80 mV) above the divider's trip,
because VBOOST climbs by a step per pulse and the comparator answers a
clock period later (finding N8 of doc/design_review.rst). The trim search
therefore aims at 4.03 V, 0.13 V above the row, and the least level of the
phases lies between 3.94 V and 4.14 V, over the 4.1 V of the stretch window
at four points. The idle ripple of 2 mV to 4 mV does not show the pulse
step, and the settling figure reads the last crossing of 99 % of the final
level at the highest code, which falls on a pulse near the end of the run,
so it bounds the settling from above. The worst gate stress is on the level
shifters of the output PMOS gates, once the pump regulates at the highest
code in the start-up run. The worst junction is a level shifter's released
output, up to 0.37 V below ground when the other output falls (finding N4).

tests/test_pump_layout.py holds the level at which comparator A trips, on
the extracted pump at tt, 27 C and code 8, to the hand value from the
extracted divider: VREF x R_total / R_below, with each segment's resistance
taken from the kit's model. The hand value is 4.0056 V and the extracted
pump trips at 4.0195 V (a DC sweep of VBOOST with CLK held high, run by the
test). A tap off by one code moves the level by 45 mV, and the test allows
half of that.

5 Sign-off time
===============

The whole sign-off, ``taskset -c 0,1 signoff run signoff/pump.toml`` with
nothing else running, took 9 min 21 s on two cores, within the pump's
10 minutes of the CI budget. Its parts are given in the following table.

.. list-table::
   :header-rows: 1

   * - check
     - time
   * - drc, both decks
     - 22 s
   * - lvs and pex
     - 20 s
   * - spec, nine points, two at a time
     - 407 s
   * - faults, both entries
     - 153 s

One point of the bench simulates about 9.4 us of the extracted pump
(four trim runs of 0.6 us, 4.2 us of boosted phases and a 3.0 us start-up)
in 60 s to 100 s. The faulty pump of pump_cap_short_spec reaches 3.9 V at no
code, so its runs end after the trim search, about 18 s a point, one point
at a time. The bench reached this time by starting the search and phase
runs from rest, running each trim code only once, reading the settling from
the start-up run, and writing binary raw files that the post script removes
once read (Section 6). A run of the same sign-off in a project folder of
over 3 GB took 17 min 40 s, because signoff then simulated the clean copy
of the spec fault again at every point.

6 Findings of the layout step
=============================

The cases found while the pump was drawn and signed off are listed in
Section 13 of doc/design_review.rst (findings N1 to N10), with what covers
each. The ones that changed the circuit are the native precharge (K6), the
wider enable inverter (N5), the 2 um level-shifter PMOS (N4) and the four
delay inverters of each bottom plate (N9). The one left open is N8, the
pulse step of about 80 mV, which makes the regulated level coarse, leaves
the stretch window missed at four points, misses the ripple row in steady
regulation and takes VBOOST below 3.9 V between pulses at two points
(Section 4).

7 Faults
========

The faults of the pump are listed in the following table. Each patch in
tests/faults/ is applied to a copy of the project by signoff.

.. list-table::
   :header-rows: 1

   * - entry
     - planted bug
     - must fail
     - result
   * - pump_cap_short
     - a via3 in the gap between two cells of XCF1A joins its plates, in the
       generator only
     - lvs
     - caught: LVS finds 2 MIM capacitors and 101 nets in the layout
       against 3 and 102 in the schematic
   * - pump_cap_short_spec
     - the same short in the generator and in the schematic (s1_a becomes
       bot1), so LVS matches and the bench runs on the shorted pump
     - spec:boost
     - caught: vout_v 3.737 V to 3.830 V at the nine points, where no
       code reaches 3.9 V
