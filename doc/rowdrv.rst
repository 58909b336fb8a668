.. ----------------------------------------------------------------------------
.. rowdrv.rst   16-row row-driver column datasheet
.. ----------------------------------------------------------------------------

================================
16-row row-driver column
================================

1 Design
========

The column drives the six row lines (RST, TG, PC, S1, S2 and SEL) of 16
pixel rows at the pixel's abutment step of 14.47 um. Every row holds one
two-stage 5 V driver per line, fed from a 3.3 V logic input. The circuit of
one row is cells/rowdrv_row.spice, and the two columns,
cells/rowdrv16_shared.spice and cells/rowdrv16_split.spice, instantiate it
16 times and add the supply straps. They are written by
``python -m licop.blocks.rowdriver --schematic``. licop.blocks.rowdriver
draws the row and both columns from the MOS primitives, with the sizes and
the strap connections read from the schematics.

The drivers are listed in the following table.

.. list-table::
   :header-rows: 1

   * - line
     - high level
     - low level
     - output stage (W/L um)
     - VSS group
   * - RST
     - VBOOST, through a level shifter
     - VRSTL (2.1 V)
     - PMOS pull-up 4/0.5, two PMOS pull-downs 3/0.5 with their gates
       taken to 0 V
     - C
   * - TG
     - VBOOST, through a level shifter
     - VSS
     - PMOS 4/0.5, NMOS 2/0.5
     - A
   * - PC
     - VPC, through an NMOS pass device 2/0.5 gated at VDD
     - VSS
     - NMOS 1/0.5
     - C
   * - S1
     - VDD
     - VSS
     - PMOS 2/0.5, NMOS 0.42/1
     - C
   * - S2
     - VDD
     - VSS
     - PMOS 2/0.5, NMOS 0.42/1
     - B
   * - SEL
     - VDD
     - VSS
     - PMOS 2/0.5, NMOS 1/0.5
     - C

The level shifter is a cross-coupled pair on VBOOST with 0.42/4 latch
PMOS. The long latch devices are needed in the column, because 2000 level
shifters switch together and their contention current flows through the
group's 54.6 ohm route. With 0.42/1 latch devices the TG shifters of the
schematic column drew 34 mA, lifted group A's rail to 1.87 V and stayed
half-switched, so the TG lines never fell (finding X1 in doc/design_review.rst).

The RST pull-downs are PMOS, because an NMOS with its source at VRSTL has
only about 0.5 V of overdrive at ss, -40 C and none while VBOOST is still
at its 3.3 V precharge. The S1 and S2 pull-downs are 0.42/1 so that a 4 pF
line never falls faster than 50 ns, the edge that the pixel is signed off
with.

2 Supply structures
===================

Every rail is a chain of met1 strap segments, one per row, that runs up the
right side of the column. A segment is drawn at the row pitch with a 0.5 um
pad at each end, and its 13.47 um body carries the met1 resistor marker, so
the extracted and simulated column holds it as
sky130_fd_pr__res_generic_m1. Row r takes each rail at the pad above its
own segment, and the rail's port is the bottom pad. VDD, VBOOST, VPC and
VRSTL straps are 2 um wide and the three VSS chains 4 um each.

The two variants follow Section 4 of *Analysis of signal attenuation in
global shutter CMOS image sensor* (the attenuation study). The split column
gives the TG drivers (group A), the S2 drivers (group B) and the RST, SEL,
S1 and PC drivers (group C) a VSS chain and port each. The shared column
bridges the three chains at every pad, and has the one port VSS. The
generator bridges two chains wherever the schematic gives them the same node
name, so a schematic that merges two groups is followed by the layout.

The substrate is tapped from VSUB alone, by the p+ ring that the rows share
along their boundaries. The NMOS bodies are therefore on VSUB and no VSS
rail taps the substrate, so the group rails stay apart in extraction. The
ports are listed in the following table.

.. list-table::
   :header-rows: 1

   * - port
     - count
     - use
   * - RSTIN_r, TGIN_r, PCIN_r, S1IN_r, S2IN_r, SELIN_r
     - 96
     - 3.3 V logic inputs of row r, met2 on the left edge
   * - RST_r, TG_r, PC_r, S1_r, S2_r, SEL_r
     - 96
     - row lines, met2 on the right edge
   * - VDD, VBOOST, VPC, VRSTL
     - 4
     - rails, on the bottom pads
   * - VSS (shared) or VSSA, VSSB, VSSC (split)
     - 1 or 3
     - driver grounds, on the bottom pads
   * - VSUB
     - 1
     - substrate, on the ring

Each column is 96.48 um by 232.05 um and holds 272 NMOS, 288 PMOS and 112
strap segments. The row alone (rowdrv_row) is 96.48 um by 15.00 um, with
its rails as plain met1. Every device has an x slot of its own, and a
device reaches its rail over a 1 um met2 track of up to about 70 um, about
9 ohm at 125 milliohms per square. The tracks are separate for each group
and are not part of the study's model.

3 Bus resistance
================

The route from a pad to the column keeps the geometry of Eq. (5) in
Section 3.2 of the attenuation study, 1800 um by 4.12 um, drawn on met1.
licop.busres reads the sheet resistance from the resist lines of the kit's
Magic technology file, in the first extract style and its default variant,
where met1 is 125 milliohms per square against the study's 0.1 ohm per
square (Table I). It computes R = Rs L / W for a strap segment over its
marked body (Eq. (4)) and for the route (Eq. (5)). A missing or garbled
technology file, a missing resist line and an unknown layer stop it with an
error.

The figures for a 4 um segment are given in the following table. Each was
printed by ``python -m licop.busres --width 4 --magic`` (sky130A, Magic
8.3.629), and the study's rows round to its own 0.46 ohm and 43.69 ohm.

.. list-table::
   :header-rows: 1

   * - figure
     - source
     - Rs (ohm/sq)
     - L by W (um)
     - R (ohm)
   * - R_par, strap segment
     - study, Eq. (4)
     - 0.100
     - 5.5 by 1.2
     - 0.458
   * - R_gnd, pad route
     - study, Eq. (5)
     - 0.100
     - 1800 by 4.12
     - 43.689
   * - R_par, strap segment
     - kit, Eq. (4)
     - 0.125
     - 13.47 (marked body) by 4
     - 0.421
   * - R_gnd, pad route
     - kit, Eq. (5)
     - 0.125
     - 1800 by 4.12
     - 54.612
   * - R_par, strap segment
     - Magic extresist
     - from the kit
     - 14.47 (drawn) by 4
     - 0.437

The Magic figure is measured on the drawn metal: the segment is drawn
without the resistor marker, read with the kit's magicrc and passed through
extresist. Magic places each port at the lower-left corner of its pin, so
it measures the body and one end pad (13.97 um) and reads 3.8 % above Eq.
(4). tests/test_busres.py requires the two to agree within 10 %. Magic
8.3.629 crashes in extresist on the second name of two shorted ports, so
licop.busres has extresist skip every second name of an equiv line.

4 Benches
=========

psc_shared and psc_split (written by ``python tools/make_psc.py``) load
every row line of the extracted column with 4 pF and hang two extracted
pixels on every row, both saturated. Pixel a has its S2 on the row's line.
Its twin b has S2 on an ideal source that samples the same reset level and
sits at 0 V from then on, so the difference of the two leaves only the
crosstalk on S2. A twin held at 0 V throughout keeps no reset level on N2,
and the SEL lines, which bounce with group C's rail, then reach pixel a's
N2 through SF2 alone: that read 8 mV to 16 mV on a clean split column
(finding X4). Rows 0 and 15 carry a mid-scale pair as well, lit by 40 nA,
which holds about 0.57 V where a saturated pixel holds about 1.0 V (tt,
27 C). Each kind of pixel has its own column with the benches' sink.

The other 1984 rows of a 2000-row column hang at the column's ports as one
row whose every device is multiplied by 1984, with 1984 line loads. It is
the schematic row, because ngspice drops an m given on the instance of a
subcircuit whose devices are kit subcircuits. VDD, VPC, VRSTL and every
VSS port reach ideal supplies over the 54.6 ohm route of Eq. (5). VBOOST has
no route, since a pump stands next to each row group, and VPC is a buffered
copy of the pixel's sink bias.

The sequence in microseconds is: PD reset to 0.9, exposure from 1 to 2.5,
FD reset to 3, reset sample from 3.1 with S2 falling at 4.6, transfer from
9.6 to 10.4, and S1 and PC falling together at 15.5. This reset sample is
too short for a 2000-row column: S2 reaches only about 2.6 V, so the reset
level is sampled short (failing), and the held levels given above are lower
than the pixel's. The benches print the following figures, for the worst
row.

.. list-table::
   :header-rows: 1

   * - figure
     - definition
   * - atten_mv
     - change of V(N2) - V(N1) of pixel a from 10 ns before the S1 and PC
       edge to 1 us after it, minus the same change of its twin, magnitude
   * - atten_pct
     - atten_mv over the twin's held differential 1 us after the edge
   * - spike_mv
     - rise of the S2 line over the same window
   * - loss_mid_mv
     - atten_mv of the mid-scale pairs
   * - loss_transfer_mv
     - change of V(N2) of pixel a minus its twin's from the start of
       transfer to 10 ns before the edge
   * - s2_at_transfer_mv
     - highest S2 line when transfer starts; a run above 50 mV prints none
       of the figures above

The locked table counts every global falling edge after the reset sample as
an aggressor, the TG fall at the end of transfer included, against a twin
whose S2 gate is held low. atten_mv still counts the S1 and PC edge alone,
and loss_transfer_mv gives the TG fall's loss apart.

The waits are long enough for the shared rail, where the S2 lines share the
route with the TG and SEL lines: 5 us after S2 falls they still stand at
23 mV to 25 mV, where the split column's are at 0.1 mV. A run also prints
nothing when a twin's N2 holds no reset level
above 0.9 V or a saturated N1 is outside -0.1 V to 0.6 V.
tests/test_rowdrv_measures.py runs the measures on stand-in pixels whose
N1 and N2 are sources, with the worst row in either order, a loss common to
a pixel and its twin, a transfer loss and a missing reset level.

rowedges runs one row alone at the 4 pF line load, once with the corner's
VBOOST and once with VBOOST at 3.3 V, and prints the S1 and S2 fall times
(90 % to 10 % of VDD) and the time for RST to come within 10 mV of VRSTL.
signoff runs no bench that no row uses, so tests/test_rowdrv_measures.py
runs it on the schematic at tt, ss and ff and -40 C, 27 C and 85 C.

5 Figures
=========

The worst-row figures on the extracted columns are given in the following
table. They were printed by ``taskset -c 0,1 signoff run signoff/rowdrv.toml``
(8 min 14 s on two cores, faults included). VRSTL's peak current (32.5 mA
to 36.5 mA) is close to the 34.8 mA of 1.9 V over 54.6 ohm. The static
VBOOST current of the whole column and its copy, averaged over the
microsecond before the edge, is 0.003 uA to 1.23 uA under the split rails
(highest at ff, 85 C) and 0.95 uA to 1.54 uA under the shared one.

.. list-table::
   :header-rows: 1

   * - corner
     - shared atten_pct (%)
     - shared atten_mv
     - shared spike_mv
     - shared loss_transfer_mv
     - split atten_mv
     - split spike_mv
     - split loss_mid_mv
   * - tt, -40 C
     - 3.56
     - 36.7
     - 763
     - 1207
     - 0.092
     - 0.104
     - 0.214
   * - tt, 27 C
     - 0.62
     - 5.8
     - 732
     - 637
     - 0.071
     - 0.093
     - 0.130
   * - tt, 85 C
     - 0.44
     - 3.8
     - 706
     - 183
     - 0.043
     - 0.082
     - 0.096
   * - ss, -40 C
     - 4.30
     - 41.9
     - 760
     - 1146
     - 0.098
     - 0.121
     - 0.358
   * - ss, 27 C
     - 0.63
     - 5.7
     - 727
     - 564
     - 0.092
     - 0.111
     - 0.173
   * - ss, 85 C
     - 0.46
     - 3.9
     - 700
     - 181
     - 0.059
     - 0.099
     - 0.118
   * - ff, -40 C
     - 3.07
     - 31.7
     - 762
     - 1217
     - 0.078
     - 0.087
     - 0.211
   * - ff, 27 C
     - 0.56
     - 5.3
     - 734
     - 640
     - 0.056
     - 0.076
     - 0.115
   * - ff, 85 C
     - 0.41
     - 3.5
     - 709
     - 178
     - 0.035
     - 0.067
     - 0.067

split_holds (at most 1 mV) is met at every point, worst 0.098 mV at ss,
-40 C. shared_attenuates (at least 10 %) is missed at every point, best
4.30 % at ss, -40 C. The shared column loses far more at the end of
transfer than at the S1 and PC edge: the TG lines fall through the same
strap, lift the S2 lines by about 0.6 V and take 178 mV to 1217 mV off a
saturated pixel's held differential before the edge (finding X5). The
split column keeps that loss under 0.02 mV.

The lone row's edges on the extracted rowdrv_row are given in the
following table, from ``signoff sim signoff/rowdrv.toml rowedges --at
temp=-40,27,85``. RST settles with VBOOST at its corner level and at 3.3 V,
and the table gives the later of the two. The schematic gives the same
figures within 1.2 ns.

.. list-table::
   :header-rows: 1

   * - corner
     - S1 and S2 fall (ns)
     - RST within 10 mV of VRSTL (ns)
   * - tt, -40 C / 27 C / 85 C
     - 117 / 148 / 179
     - 51 / 57 / 62
   * - ss, -40 C / 27 C / 85 C
     - 134 / 169 / 205
     - 55 / 62 / 67
   * - ff, -40 C / 27 C / 85 C
     - 104 / 131 / 158
     - 47 / 53 / 57

In the column, S1 and S2 fall at the pace of the route instead, and the
S1, S2 and PC lines that rise together at the reset sample pull VDD down
through its route. S2 therefore reaches only about 2.6 V in the 1.5 us
before it falls, so the reset level on N2 is sampled short.

The S2 line and the held differential of row 15 at tt, 27 C are plotted
below, from ``make doc`` (doc/plot_rowdrv.py on signoff sim runs of both
benches).

.. image:: rowdrv_tt.png

6 Shared-rail attempts
======================

shared_attenuates stays on signoff/pending with its best figure. The
attempts to reach it are listed in the following table, each at the nine
points. They ran with ``python tools/shared_study.py --jobs 6`` on the
extracted pixel and a distributed column: 16 groups of 125 rows along the
shared strap, each group one schematic row multiplied by 125 with 125 line
loads and 0.75 pF of strap (6 fF per segment, Table I of the study), with
the route at group 0. The far groups' S2 lines settle through the whole
strap, so transfer starts 25.4 us after S2 falls (55.4 us in attempt 2),
and S1 and PC fall 9.2 us after transfer ends (14.2 us in attempt 2).

.. list-table::
   :header-rows: 1

   * - attempt
     - change
     - atten_pct (%), least to greatest
     - points at 10 % or more
   * - 1
     - distributed column, the drawn strap (three 4 um chains bridged)
     - 2.66 (ff, 85 C) to 13.57 (ss, -40 C)
     - 3 of 9
   * - 2
     - as 1, with the study's strap of 0.46 ohm per row
     - 3.20 (ff, 85 C) to 13.08 (ss, -40 C)
     - 3 of 9
   * - 3
     - as 1, with S1 and PC falling 2 us after transfer ends, as in the
       pixel timing table
     - 5.19 (tt, 27 C) to 19.69 (ss, 85 C)
     - 3 of 9

No attempt reaches 10 % at every point. Neither the pixel nor the split
rail was changed for them.

7 Faults
========

The faults of the column are listed in the following table. Both are
caught by ``signoff run signoff/rowdrv.toml``.

.. list-table::
   :header-rows: 1

   * - fault
     - patch
     - caught by
   * - group B's chain merged into group C's, both ports kept on the merged
       net
     - tests/faults/rail_merge.patch, schematic; the layout follows
     - split_holds, 4.4 mV to 14.2 mV at the nine points
   * - the same merge in the layout alone
     - tests/faults/rail_merge_layout.patch, generator
     - lvs
