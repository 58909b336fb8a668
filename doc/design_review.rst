.. ----------------------------------------------------------------------------
.. design_review.rst   review findings and what covers them
.. ----------------------------------------------------------------------------

=============
Design review
=============

1 Design
========

licop draws the blocks of a voltage-domain global-shutter sensor in SKY130
from a library of layout primitives. The 8T pixel samples the reset and the
signal level of SF1 onto two MOS capacitors (C1 on N1, C2 on N2) through
M_S1 and M_S2, and reads N2 onto the column through SF2 and SEL. A 16-row
row-driver column drives the six pixel lines of each row from shared or split
ground rails, following Section 4 of *Analysis of signal attenuation in global
shutter CMOS image sensor* (the attenuation study). A charge pump lifts the
high level of the RST and TG lines to VBOOST (3.9 V to 4.1 V).

The architecture plan was reviewed before any design work. The first review
worked concrete cases by reading, hand calculation and short single-device
ngspice runs. A second review found three more cases by reading alone, and
nothing was simulated for it. No requirement or limit was eased after either
review.

The blocks are built in steps. The primitives, the pixel, the M_S2 model,
the row-driver column and the charge pump are built, and the slope trim,
the hand-over views and the 16x16 tile follow. A finding whose cover
belongs to a later step names the bench or fault that will cover it.

2 Findings of the first review
==============================

The findings of the first review, their fixes in the architecture plan and
the items that cover them are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R1
     - S1 opening on a ns edge, with PC falling at the same time, pulls a
       saturated N1 below 0 V (-0.08 V to -0.16 V). The 0.3 V pulse on S2
       then turns M_S2 on, and the held differential moves by 1.0 mV to
       7 mV against a 1 mV limit, mostly at 85 C.
     - serious
     - S1 and S2 open on 50 ns edges, PC falls 100 ns after S1, and M_S2 is
       0.42/5. An RST low level near 2.1 V that clamps N1 above 0.25 V is
       kept as the repair if the extracted pixel misses the row.
     - pixel bench disturb at nine corner points on the extracted netlist,
       worst 0.50 mV at ss, 85 C, and fault s2_low_vt, caught at 18.5 mV
       to 252 mV (both from ``signoff run signoff/pixel.toml``). The
       extracted pixel did miss the row with a short M_S1, so the clamp is
       in (finding D3 in Section 8).
   * - R2
     - Read from the held values, the gain figure carries the S2 pedestal
       on N2 minus the S1 pedestal on N1, so a true A1 of 0.815 to 0.83
       reads 0.72 to 0.80.
     - serious
     - sfgain.a1 is taken from V(N1) and V(FD) while S1 is still closed.
       S2 opens on a slow edge, because its pedestal takes up to 68 mV off
       the range at ss, -40 C.
     - row sf_gain of the primitives configuration (bench
       benches/sfstack.sp, figure sfstack.gain, cell prim_sf_stack);
       pixel bench sfgain, 0.822 to 0.834 on the extracted netlist, and
       tests/test_pixel_study.py, where A1 at tt, 27 C (0.82754) matches
       SF1's DC slope between the same FD levels (0.82754)
   * - R3
     - The conduction model misses the extracted transient by 16 % to 44 %.
       The channel charge of M_S2 lifts both nodes by 59 mV to 90 mV during
       the gate edge, and its resistance falls from 135 kohm to 87 kohm as
       VDS goes to zero.
     - serious
     - The model starts at the end of the S2 edge, and R_S2 is taken from a
       lone device at mid-swing bias. Nothing is fitted to the transient
       under comparison.
     - pixel bench s2model (row s2_model, 1.35 % to 3.60 % at the nine
       corner points of the extracted pixel, worst at ff, 85 C) and
       tests/test_s2model.py, where the model follows an ngspice run of
       the Fig. 10 circuit within 0.0001 % and gives the Table III time
       constant. The figures are in doc/s2model.rst.
   * - R4
     - With ideal rails the S1 and PC fall alone moves a saturated N1 by
       110 mV to 130 mV, so the split-rail figure measures the pixel's
       pedestals and fails at every corner.
     - serious
     - Every row carries a twin pixel whose S2 is on an ideal 0 V source,
       and the figures are the difference of the two, 1 us after the edge.
     - row-driver benches psc_split and psc_shared, whose twin samples the
       reset level and then sits at 0 V (finding X4 in Section 10); split
       0.035 mV to 0.098 mV on the extracted column, and fault rail_merge
       caught at 4.4 mV to 14.2 mV (both from ``taskset -c 0,1 signoff run signoff/rowdrv.toml``)
   * - R5
     - The shared strap also holds the RST, TG, SEL and S2 lines low, which
       caps the S2 rise at about 0.7 V. The loss reaches only 0.24 % to
       1.6 % at ff, 85 C against a 10 % minimum, and no M_S2 size reaches
       it without failing the disturbance row.
     - serious
     - None in the design. The row keeps its 10 % and is carried with three
       recorded attempts and its best figure printed as unmet. The bench
       hangs the rest of a 2000-row column at the pad end, so the route
       carries the whole current.
     - row-driver bench psc_shared, 0.41 % to 4.30 % on the extracted
       column, and tools/shared_study.py with three attempts (best 5.19 %
       to 19.69 % over the nine points); pending with its attempts
       (doc/rowdrv.rst, Section 6)
   * - R6
     - PD is reset through RST and TG in series and FD through RST alone,
       so the dark level carries about half of their threshold difference,
       about 3.7 mV sigma at the column with 0.42/0.5 devices.
     - serious
     - M_RST and M_TG are 0.42/6, at least 2.5 um2 of gate each, for about
       1 mV.
     - gate area of prim_switch_pair's devices in tests/test_review.py
       (primitives step); pixel bench cds, row offset_sigma over 40
       mismatch samples, 0.83 mV to 1.45 mV on the extracted netlist
   * - R7
     - A PMOS pull-up sourced from VPC sits at its threshold, so a 10/0.5
       device brings a 4 pF PC line only to 0.39 V of 1.08 V within the
       2 us reset sample at ss, -40 C.
     - serious
     - The PC driver pulls up through an NMOS pass device from a buffered
       VPC rail, with its gate at VDD.
     - row-driver benches psc_shared and psc_split, which run with the
       extracted drivers and a VPC rail buffered from the pixel's sink bias;
       PC reaches VPC within the reset sample at every point
   * - R8
     - Measured at mid-scale the droop figure misses the saturated pixel,
       which loses 169 mV to 349 mV over 10 ms at 27 C once X floats up
       and M_S1 conducts into an N1 at -0.1 V. The same drift fails
       split_holds on a clean column.
     - serious
     - droop.dv_mv is the worst of a dark, a half-range and a saturated
       pixel. The slow S1 edge of R1 keeps N1 near -0.02 V, and the
       row-driver figures subtract the twin pixel.
     - pixel bench droop, 1.33 mV to 1.95 mV on the extracted netlist with
       the clamp, and tests/test_pixel_study.py, which explains each
       pixel's figure from leakage and coupling (finding D4 in Section 8);
       row-driver bench psc_split, where the twin's change is subtracted
       (split column 0.035 mV to 0.098 mV)
   * - R9
     - The low-threshold fault stops ngspice at 0.42/3, where the native
       device has no model bin, and counts as a crash. At ff, 85 C a native
       M_S2 equalises the pulsed and the unpulsed pixel before the pulse,
       so a pulsed-minus-twin figure reads zero.
     - serious
     - The patch uses the binned size 0.42/1 and draws LVTN over it in the
       copy, so LVS still matches. disturb.dv_mv is read from the sampled
       value without a twin.
     - fault s2_low_vt (tests/faults/s2_low_vt.patch), whose copy passes
       drc and lvs with M_S2 extracted as nfet_05v0_nvt. spec:disturb
       catches it at every corner point, 18.5 mV to 252 mV (``signoff run
       signoff/pixel.toml``).
   * - M1
     - At ss, -40 C and VBOOST 3.9 V, X resets to about 1.35 V, which leaves
       about 0.45 V down to the 0.9 V capacitor knee. A fixed 0.5 V test
       signal is then full scale, and COL falls to 0.14 V, where the sink
       leaves saturation.
     - minor
     - Benches take half the range measured at their corner as the signal,
       the column sink is sized for about 0.1 V of saturation voltage, and
       the datasheet states the range per corner.
     - MOS capacitor AC test (tests/test_moscap_capacitance.py) against a
       hand calculation from the kit's oxide thickness, for the knee
       (primitives step); pixel benches redist and sfgain, which find the
       half-range signal at each corner and refuse a figure when the range
       is under 0.2 V. The range per corner is in doc/pixel.rst.
   * - M2
     - .noise of a fully-on nfet_g5v0d10v5 onto 26.5 fF reads 0.20 mV to
       0.34 mV against the 0.395 mV of a resistor, and nan at some biases.
     - minor
     - The static .noise case replaces each conducting switch by a resistor
       of its operating-point resistance, and trnoise sources sized from it
       run in the transient.
     - pixel bench ktc (stretch row) at tt, ss and ff, which exits
       non-zero when trnoise and .noise disagree on the static case, and
       tests/test_noise.py (.noise of a resistor onto a capacitor within
       5 % of kT/C). Figures in doc/ktc.rst.
   * - M3
     - A DC load never shows the line charge that VBOOST delivers within a
       1 us phase (256 pC for one global edge, twice that at PD reset).
     - minor
     - The stated load is the switched line charge of the timing table plus
       the driver current, and VBOOST must be at 3.9 V or above at the end
       of each phase.
     - benches/pump.sp: 128 pF at the PD reset phase and 64 pF at the FD
       reset and transfer phases, switched onto VBOOST from 0 V, with 2 uA
       of buffer current; row boost on the schematic (doc/pump_study.rst);
       see case 2 in Section 3
   * - M4
     - Two planned faults would not catch. The shorted flying capacitor must
       fail both LVS and the output row, and a merged rail only shows when
       group B (S2) joins group C (PC, S1) with the port list kept.
     - minor
     - Two named entries for the pump short (lvs and spec:boost), and the
       merge of group B into group C with both ports on the merged net.
     - faults pump_cap_short (pump step, not built yet) and rail_merge,
       caught by split_holds at every point, with rail_merge_layout caught
       by lvs
   * - M5
     - A 3.3 V logic high leaves the VBOOST-side PMOS of an RST or TG
       driver at a VGS of -0.8 V, which leaks about 3 uA per um of width at
       ff, 85 C.
     - minor
     - RST and TG drivers get a level shifter.
     - the level shifters of rowdrv_row; the psc benches print the static
       VBOOST current of the whole column and its 1984-row copy
       (ivboost_ua, doc/rowdrv.rst Section 5); the pump's stated load (pump
       step, not built yet)
   * - M6
     - Devices without AD, AS, PD and PS take BSIM4's default junction
       current of 1e-14 A, which gave about 4 mV of droop on the schematic
       stand-in whatever the gmin.
     - minor
     - Every MOS device in a schematic carries ad, as, pd and ps, equal to
       its drawn diffusion with a shared piece split among its gates.
     - every built cell's devices against its layout in
       tests/test_junctions.py, pixel8t included; pixel bench droop

3 Cases from the second review
==============================

The second review found the three cases below by reading the architecture
plan. Nothing was simulated for the review. Its figures were checked
afterwards by hand calculation and, for case 1, by an ngspice run of an RC
(Section 4). The cases are listed in the following table.

.. list-table:: Cases from the second review
   :header-rows: 1
   :widths: 6 28 7 25 18 16

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - case 1
     - In the 2000-row column S2 cannot fall before transfer. The 8 nF of
       S2 lines discharge through group B's 54.6 ohm route with a 0.44 us
       time constant, so S2 stays above the M_S2 threshold (0.74 V) until
       about 0.65 us while transfer has already started. N2 then follows N1
       down, and a saturated pixel reads dark.
     - serious
     - Transfer starts only once the loaded S2 line is below 50 mV, about
       2 us after it starts to fall. The psc benches simulate the S2 fall
       and the transfer at full column load.
     - row-driver benches psc_shared and psc_split, which print the S2
       line when transfer starts and give no figure above 50 mV (shared
       23 mV to 25 mV, split 0.08 mV to 0.18 mV, 5 us after S2 falls)
     - Fixed in the benches.
   * - case 2
     - The pump's stated load is half of what the PD reset phase takes.
       RST and TG rise together there, which draws 512 pC within 1 us and
       not 256 pC.
     - serious
     - The stated load is both edges of the PD reset phase, and pump.vout_v
       is measured at the end of every boosted phase of the timing
       sequence.
     - benches/pump.sp takes vout_v at the end of the PD reset, FD reset and
       transfer phases, with both edges of the PD reset as one 128 pF load;
       tests/test_pump_bench.py holds the droop to charge sharing
     - Fixed. Row boost is met at all nine points on the extracted pump
       (doc/pump.rst, Section 4).
   * - case 3
     - Nothing holds the row drivers to the 50 ns S1 and S2 falling edge
       that the pixel relies on. A fast S1 fall puts a saturated N1 at
       about -0.1 V and fails the disturbance row at 85 C.
     - serious
     - S1 and S2 fall in no less than 50 ns at 4 pF over corners and trim
       codes, measured in the row-driver benches, and the pixel bench
       disturb runs with the edge of the extracted driver.
     - rowedges on rowdrv_row, run by tests/test_rowdrv_measures.py at
       nine points: S1 and S2 fall in 104 ns to 205 ns at 4 pF; the pixel
       bench disturb with the driver's edge belongs to the slope trim
     - Fixed for the untrimmed driver; the trim codes and the disturb run
       are carried on item:slope_trim.

4 Checks of the second review's figures
=======================================

4.1 Case 1
----------

The S2 lines of the column are 2000 rows of 4 pF each, and the pad route of
Eq. (5) in Section 3.2 of the attenuation study, redrawn on met1, is 54.6 ohm
(the architecture plan, Section 5.2). Driver and strap resistance are left
out, so the times are a lower bound. The hand calculation gives the
following figures.

=====================================  ===================================  ===========
quantity                               expression                           value
=====================================  ===================================  ===========
S2 load of the column                  2000 x 4 pF                          8 nF
time constant                          8 nF x 54.6 ohm                      0.437 us
peak route current                     3.3 V / 54.6 ohm                     60 mA
time to fall below 0.74 V              0.437 us x ln(3.3 / 0.74)            0.653 us
time to fall below 50 mV               0.437 us x ln(3.3 / 0.05)            1.83 us
=====================================  ===================================  ===========

An ngspice run of an RC confirms both times. The deck is a 3.3 V step
through 54.6 ohm into 8 nF.

::

   S2 line fall of a 2000-row column through the group B route
   vstep in 0 pwl(0 3.3 1p 0)
   rroute in s2 54.6
   cline s2 0 8n ic=3.3
   .tran 1n 4u uic
   .control
   run
   meas tran t_vth  when v(s2)=0.74 fall=1
   meas tran t_50mv when v(s2)=0.05 fall=1
   .endc
   .end

With the deck saved as rc_s2_fall.sp, the run ``ngspice -b rc_s2_fall.sp``
(ngspice-45) printed the following.

======  ==========  ==========
figure  hand        ngspice
======  ==========  ==========
t_vth   0.653 us    0.6530 us
t_50mv  1.830 us    1.8300 us
======  ==========  ==========

Note that M_S2 conducts whenever S2 exceeds V(N1) by its threshold. A
saturated N1 falls towards 0 V during transfer, so the 0.74 V crossing is the
bound for that pixel, and the 50 mV rule leaves margin for subthreshold
conduction.

4.2 Case 2
----------

The line charge is taken at VBOOST 4 V and 4 pF per line, as in Section 6 of
the architecture plan. The hand calculation gives the following figures.

=====================================  ===================================  ===========
quantity                               expression                           value
=====================================  ===================================  ===========
one line edge                          4 pF x 4 V                           16 pC
one global edge of 16 rows             16 x 4 pF x 4 V                      256 pC
PD reset, RST and TG together          2 x 256 pC                           512 pC
mean current over the 1 us phase       512 pC / 1 us                        0.51 mA
output capacitor alone, 0.1 V droop    512 pC / 0.1 V                       5.1 nF
MIM area at 2 fF/um2                   5.1 nF / 2 fF/um2                    2.6 mm2
=====================================  ===================================  ===========

The same two figures for one edge are the 2.5 nF and 1.25 mm2 of the
architecture plan, so the PD reset phase doubles both.

4.3 Case 3
----------

The pull of a fast S1 fall on a saturated N1 is bracketed by the channel
charge of M_S1 (0.42/0.5). The oxide thickness is the toxe of the kit's
nfet_g5v0d10v5 model (11.1 nm to 11.6 nm), and C1 is about 13 fF near 0 V
(the architecture plan, Section 3.1). The hand calculation gives the
following figures.

=====================================  ===================================  ==============
quantity                               expression                           value
=====================================  ===================================  ==============
gate oxide capacitance                 3.9 eps0 / 11.1 nm                   3.1 fF/um2
gate capacitance of M_S1               3.1 fF/um2 x 0.42 um x 0.5 um        0.65 fF
channel charge, N1 at 0 V              0.65 fF x (3.3 V - 0.74 V)           1.7 fC
N1 step, half the charge to N1         0.84 fC / 13 fF                      -0.064 V
N1 step, all the charge to N1          1.7 fC / 13 fF                       -0.13 V
M_S2 VGS under the 0.3 V pulse         0.3 V + 0.1 V                        0.4 V
mean pull-down of a 50 ns fall         4 pF x 3.3 V / 50 ns                 0.26 mA
=====================================  ===================================  ==============

Overlap feed-through after the channel has pinched off adds about 7 mV
(0.12 fF of overlap over the last 0.74 V of the gate swing). The
bracket of -0.06 V to -0.13 V agrees with the -0.1 V of the case and with the
-0.08 V to -0.16 V of R1.


5 Findings of the primitives step
=================================

Two more cases were found by reading while the primitives were built. Nothing
was simulated for them. They are listed in the following table.

.. list-table:: Findings of the primitives step
   :header-rows: 1
   :widths: 6 28 7 25 18 16

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - P1
     - The S1 lines of a 2000-row column discharge through group C's
       54.6 ohm route with the same 0.44 us time constant as the S2 lines
       of case 1. At full column load S1 cannot fall in 50 ns and PC
       cannot follow it 100 ns later within the 0.2 us end-of-sampling
       phase.
     - serious
     - None yet. The end-of-sampling phase must be timed from the loaded
       S1 line, as case 1 does for S2, once the psc benches run at full
       column load.
     - row-driver benches psc_shared and psc_split at full column load.
       The S1 lines take microseconds to fall there, and PC falls with S1
       as the aggressor of the study, so the figures are read 1 us after
       the edge with the twin removing the pedestals.
     - Open for the timing of the end-of-sampling phase, which belongs to
       the slope trim (item:slope_trim).
   * - P2
     - Magic shorts ground rails that all tap the substrate, so the three
       VSS rails of rowdrv16_split would extract as one net, and LVS and the
       split_holds row would see a merged rail.
     - serious
     - Only one VSS rail of the split column taps the substrate, or the
       others are marked with the substrate cut layer (GDS 81/53).
     - rowdrv LVS of rowdrv16_split: the substrate is tapped from VSUB
       alone by the column's ring, and no VSS rail taps it
     - Fixed.


6 Findings of the review of the changed plan
============================================

After the primitives were built, the architecture plan changed in three
places. The pixel is drawn from ring-less primitives inside one shared guard
ring, the photodiode is drawn under HVI, and the pump section took its figures
from a schematic-level feasibility run. The four findings below are taken from
Section 3 of *Design review of the plan* (Review of the changed plan), with
their figures as that review gives them. Nothing was simulated for them here.
No requirement or limit was eased. The findings are listed in the following
table.

.. list-table:: Findings of the review of the changed plan
   :header-rows: 1
   :widths: 6 28 7 25 18 16

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - L1
     - The pitch rows read the bounding box of every drawn layer. A ring
       centred on a 15.00 um cell edge keeps its p+ implant (at least
       0.38 um wide) and its HVI outside the edge, so width_um reads at
       least 15.38 um and fails at every corner. At a 14.62 um abutment
       step the ring leaves 13.59 um between its inner clearances, which is
       less than the 13.62 um device band.
     - serious
     - The 15 um limit applies to the bounding box, and the abutment step
       is about 14.6 um. The device band is rearranged to fit about
       13.6 um, for example with the RST and TG pair split across two rows.
     - the pixel floorplan of licop.blocks.pixel in
       tests/test_pixel_plan.py, and pixel rows pitch_x and pitch_y (issue
       *8T pixel through extracted sign-off*)
     - Fixed. With a 0.17 um ring the abutment step is 14.47 um, and the
       routed pixel's box is exactly 15.00 um, so pitch_x and pitch_y are
       met. A 2 by 2 array passes DRC and LVS in the pixel sign-off.
   * - L2
     - The pump of the feasibility run fails the stress check of the plan.
       The drain junction of its output PMOS is forward-biased by 0.7 V to
       1.0 V on every pulse against a 0.4 V limit, and when unregulated the
       cross-coupled NMOS sees 6.35 V to 6.57 V from gate to bulk. ngspice
       counts the forward junction current as charge delivered, so the
       clock, flying capacitance and reservoir of that run are optimistic.
       The plan also gave the unregulated inner node as 5.6 V, which is the
       VBOOST figure. The inner nodes reach about 6.6 V.
     - serious
     - The circuit is changed before it is sized, with the PMOS bulk
       switched to the higher node or separately driven gates, and limited
       driver slew. An over-voltage stop gates the clock, and the optimiser
       takes the stress rows as constraints.
     - rows stress_gate, stress_drain and junction_fwd on the pump bench,
       whose post script reads the settling, boosted-phase and start-up
       transients (the start-up at the highest code with VDD ramping from
       0 V); licop.pump_study holds every trial to the same limits
     - Met at every point on the extracted pump (doc/pump.rst, Section 4),
       from ``signoff run signoff/pump.toml``. The power-up case of finding
       K6 is fixed by the native precharge.
   * - L3
     - The pump's CI budget of 10 minutes on two cores cannot hold the full
       sequence at nine corner points. An 84-device stand-in took about
       11.5 s per simulated microsecond, which is about 155 s per corner for
       13.5 us and over 20 minutes on one core, before the real device
       count and extraction are added.
     - serious
     - The sign-off benches start from a regulated state and simulate the
       PD reset phase and 1 us of idle. Settling has a bench of its own, the
       pump's sign-off is timed on two cores, and the choice of clock
       weighs the number of time points.
     - benches/pump.sp starts the boosted phases from the trimmed level and
       runs the settling and start-up as transients of their own; the
       study's 20 MHz clock halves the time points; the nine-point
       schematic run is timed on two cores in doc/pump_study.rst
     - Fixed. The whole extracted sign-off with both faults is timed on two
       cores in doc/pump.rst, Section 5.
   * - L4
     - The photodiode as planned neither extracts nor abuts. Without the
       diode marker (81/23) Magic extracts no diode, the transistor accepts
       only its own diffusion as a terminal, and the diodes of abutted
       pixels would be 1.03 um apart where the HV tip implant rules ask for
       1.07 um. The supplies table of the plan still named the thin-oxide
       diode.
     - minor
     - The photodiode primitive draws the marker, is an island to be
       joined to the source of M_TG on li, and keeps 0.45 um from a
       0.17 um ring, so the islands of abutted pixels are 1.07 um apart.
       The supplies table names sky130_fd_pr__diode_pw2nd_11v0.
     - cell prim_photodiode in the primitives sign-off (DRC and LVS), and
       pixel8t_array in the pixel sign-off (DRC and LVS)
     - Fixed. prim_photodiode passes DRC and LVS in the primitives
       sign-off, where Magic extracts it as sky130_fd_pr__diode_pw2nd_11v0
       with area 44 and perim 27. In the pixel the island keeps 0.45 um
       from the shared ring, and the 2 by 2 array of pixel8t passes DRC
       and LVS with four photodiodes of 87.08 um2 (``signoff run
       signoff/pixel.toml``).


7 Findings of the composition step
==================================

The following cases were found while the primitives were made to compose
into the 15 um pixel. F1 and F2 came from signoff's DRC of a throw-away
configuration that held the unrouted pixel floorplan and a 2 by 2 array of
it (``signoff run --only drc``), F3 from comparing Magic's extracted
netlists with the drawn junctions, and F4 from the kit's rule table.

.. list-table:: Findings of the composition step
   :header-rows: 1
   :widths: 6 28 7 25 18 16

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - F1
     - close_gaps also closed a space of exactly the rule value. Where two
       npc shapes faced each other over only part of their length, the
       fill left a sliver under the 0.27 um npc width.
     - minor
     - A space of exactly the rule value is legal and is left open.
     - tests/test_draw.py, the close_gaps cases at and just under the gap
     - Fixed.
   * - F2
     - The cut rows of a ring drawn on the abutment line reached the
       corners, so the mcons of two abutted copies overlapped into cuts
       longer than 0.17 um (ct.1_b).
     - serious
     - A shared ring keeps its licon and mcon rows half a space inside the
       abutment lines, so the cuts of abutted copies coincide or keep
       their spacing.
     - tests/test_pixel_plan.py, the cut positions of a shared ring; the
       16x16 tile's DRC (not built yet)
     - Fixed. The 2 by 2 array was DRC-clean after the change.
   * - F3
     - Magic lumps the diffusion of one net on one terminal where a device
       has both terminals on it. In prim_fingers_n a dummy gets
       as = 1.45 um2 (all five VSS strips) and the other dummy 0, and
       prim_moscap gets ad = 0.87 um2 with as = 1.74 um2, so the extracted
       netlist counts some diffusion twice.
     - minor
     - None in the layout. Those terminals sit on the body net, so the
       extra junction has no bias and carries no current. The schematics
       follow the drawn geometry.
     - tests/test_junctions.py for the schematics
     - Known, no change.
   * - F4
     - SkyWater's rule hvdifftap.25 asks 1.07 um between n+ diffusions
       across a p+ tap that is not butted. It is a guideline that the DRC
       decks do not check, and a ring 0.37 um from the diffusions of both
       abutted pixels gives only 0.91 um.
     - minor
     - Every n+ diffusion of the pixel keeps 0.45 um from the shared ring,
       as the photodiode does. The band still fits, 13.25 um in 13.40 um.
     - tests/test_pixel_plan.py, the spacing of every diffusion from the
       ring
     - Fixed in the floorplan.


8 Findings of the pixel step
============================

The following cases were found while the pixel was drawn and its benches
were run, first on the schematic with ``signoff sim signoff/pixel.toml BENCH
--schematic`` and then on the extracted netlist with ``signoff run
signoff/pixel.toml``. None of them eased a limit. They are listed in the
following table.

.. list-table:: Findings of the pixel step
   :header-rows: 1
   :widths: 6 28 7 25 18 16

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - D1
     - At the plan's sizes FD is only about 2 fF. M_RST leaves about
       0.6 V of charge on it as it opens, X falls as PC turns on and pulls
       FD down 0.47 V through SF1's gate, and M_TG's charge at transfer
       leaves a dark step of 0.31 V at X. FD reset to 1.48 V to 1.89 V on
       the schematic, not the 3.08 V of the plan's single-device estimate,
       and X reset below the 0.9 V knee at eight of nine corner points, so
       no bench had a signal range.
     - serious
     - A 2 um by 3 um MOS capacitor (XCFD) on FD, drawn in the photodiode's
       lower-right corner over the switch pair's FD strip. The photodiode
       loses 11.4 um2 and keeps 87.08 um2. FD now resets to 2.42 V to
       2.80 V and X to 1.19 V to 1.74 V on the extracted netlist.
     - every pixel bench checks FD and X reset levels and the range before
       it prints
     - Fixed.
   * - D2
     - M_S2 (0.42/5) opened with about ten times the channel charge of
       M_S1 (0.42/0.5), so N2 took a pedestal of about -0.12 V and N1 one
       of -0.02 V. At ss, -40 C that left N2 below N1 for a half-range
       signal, and the redistribution ratio read 0.36 to 0.41.
     - serious
     - M_S1 and M_S2 are matched at 0.42/2.75, so their pedestals are equal
       and cancel in N2 - N1. They keep the length of the old pair, so the
       band does not grow.
     - pixel bench redist, 0.487 to 0.497 on the extracted netlist
     - Fixed.
   * - D3
     - With M_S1 at 0.42/0.5, a saturated N1 at -0.02 V sat just under the
       source of M_S1, and X floating up after PC fell drove subthreshold
       current into N1. On the schematic the disturbance figure read
       2.6 mV at tt, 85 C and 7.0 mV at ff, 85 C. A run without the pulse gave the same
       figure within 0.01 mV at tt, 27 C. With matched 0.42/3 switches the
       larger S1 pedestal put N1 at -0.10 V to -0.13 V instead.
     - serious
     - The plan's repair: RST's low level is 2.1 V, so M_RST clamps a
       saturated FD and N1 sits at -0.03 V to 0.35 V on the extracted
       netlist. RST drivers need the
       2.1 V rail, which the row-driver step inherits.
     - pixel benches disturb and droop, which run with the clamp and check
       that N1 sits between -0.1 V and 0.6 V; the RST drivers of
       rowdrv_row pull down onto VRSTL, and the psc benches check N1 the
       same way
     - Fixed.
   * - D4
     - The droop of each pixel is set mostly by coupling, not leakage. X
       rises 0.3 V to 0.55 V and Y 0.07 V over the hold, and N2 follows Y
       through SF2's gate (0.57 fF). The DC leakage alone gives the wrong
       sign at tt, 27 C.
     - minor
     - None needed. The figure is 1.95 mV at worst against 5 mV.
     - tests/test_pixel_study.py, where DC leakage and AC coupling of the
       extracted pixel give each pixel's droop within 2 %
     - Known.
   * - D5
     - FD's wire to its capacitor crosses the TG line and faces TG's bar,
       0.33 fF of coupling. With a 1.5 um by 2 um capacitor the dark step
       at transfer (0.18 V at X) exceeded half the 0.27 V range at ss,
       -40 C, and the half-range search could not reach its target.
     - serious
     - The capacitor is 2 um by 3 um, which dilutes both the coupling and
       M_TG's channel charge.
     - pixel benches redist and sfgain at ss, -40 C
     - Fixed.
   * - D6
     - A plain photocurrent source drives a saturated PD into forward bias,
       and ngspice stopped on timestep too small at about half the
       saturated points.
     - minor
     - The bench's photocurrent fades out over the last 0.3 V above 0 V,
       so a saturated PD settles near 0 V. Blooming is understated.
     - tests/test_pixel_benches.py
     - Known, bench only.
   * - D7
     - signoff's DRC passed a native series pair whose LVTN stood 0.1 um
       from the neighbouring thick-oxide gate, where lvtn.3a asks 0.18 um.
       The KLayout deck checks only lvtn.1a and lvtn.2, and Magic applies
       lvtn.3a and lvtn.3b to thin-oxide devices.
     - minor
     - licop.build refuses a cell that breaks lvtn.1a, 2, 3a, 3b, 4b or 13,
       and the series pair widens its shared strip next to a native
       device. No signed-off cell draws LVTN; the s2_low_vt copy does.
     - tests/test_native.py
     - Open as the tool row item:lvtn_rules on signoff/pending.



9 Findings of the size sweep
============================

The following cases were found when the primitives were drawn at sizes of a
designer's own, first in a trial of single cells and then by the size sweep
(``signoff run signoff/sweep.toml``), a test that walks one 0.34 um period
of widths for every MOS kind (tests/test_generators.py), random draws of
tools/size_draw.py and a test that builds the pixel with one device resized
(tests/test_pixel_variants.py). No limit was eased. They are listed in the
following table.

.. list-table:: Findings of the size sweep
   :header-rows: 1
   :widths: 6 28 7 25 18 16

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
     - status
   * - W1
     - A strip's licon column was centred on the diffusion, so its li came
       0.155 um from the gate bar's li (li.3) at 49 of 1117 moscap widths
       at L 2.5 um (every 0.34 um, from 0.6 um), and under the bar of a
       finger array or beside the bars of a switch pair at about a third
       of the widths from 0.42 um to 3.0 um. The signed-off cells passed
       only because their sizes missed the period.
     - serious
     - The column moves away from the bar, or loses one licon, so the
       strip's li keeps 0.17 um from the bar's li. The pixel's C1 and C2
       contacts moved by 5 nm, and its figures are unchanged.
     - the sweep's drc, the period test, and the fault strip_contacts
     - Fixed.
   * - W2
     - A strip's met1 pad came within 0.14 um of the gate pad (m1.2), for
       example in the guarded NMOS at 0.89/0.5 and the finger arrays at
       0.6 um. A pad grown to the minimum met1 area grew toward the bar.
       The shared strip of a series pair with unequal widths faced the
       narrower device's bar on its other side (2/1 with 0.42/1).
     - serious
     - A strip's mcons stay 0.23 um from the bar's li, a pad grows away
       from the bar, and the shared strip is held clear of both bars.
     - the sweep's drc and the period test
     - Fixed.
   * - W3
     - The npc between the two gate bars of a series pair kept a
       0.25 um notch (npc.2) once a strip held two licons, because the
       clean-up kept its npc fill 0.19 um (licon.14) from the diffusion
       licons. The rule for npc there is licon.4, 0.09 um.
     - minor
     - The fill keeps licon.4.
     - the sweep's drc
     - Fixed.
   * - W4
     - Magic reported hvntm.1 on a 0.29 um by 0.37 um photodiode island,
       which a test had held to be the smallest legal one.
     - minor
     - An island side must be at least 0.33 um, and smaller ones are
       refused.
     - the sweep's drc, and the refused sizes of the size list
     - Fixed.
   * - W5
     - The dummies of a finger array are drawn with their bars below, so
       their li stood 0.04 um past the diffusion toward the array's bar
       (li.3 at 0.61 um wide, and at four sizes with six or eight fingers
       that size_draw found with seed 3).
     - minor
     - The dummies keep their li on the diffusion on that side, and their
       li plates reach as high as the strips.
     - the period test, and the five sizes added to the size list
     - Fixed.
   * - W6
     - The pixel drew overlapping licons on the VDD strip that SF1 and SF2
       share when their widths differed (licon.2, li.3, poly.4), and put
       the SEL bar on top, with an mcon off li (ct.4), when SEL was as wide
       as SF2.
     - minor
     - The pixel generator refuses unequal followers and sinks as wide as
       their follower, with an error that names both widths.
     - tests/test_pixel_variants.py
     - Fixed by refusal.
   * - W7
     - RST and TG at W 0.6 um, or C_FD at W 2.3 um, change the room that
       the photodiode is left.
     - minor
     - The generator refuses the schematic until XD1 takes the island that
       the room leaves, and names both. With the new island the pixel has
       zero DRC errors in both decks, as it has with PC at W 0.6 um and
       with both followers at W 2 um.
     - tests/test_pixel_variants.py
     - Refused as designed.
   * - W8
     - benches/ktc.py failed with "No module named 'licop'" when signoff
       was run from a plain shell, so the ktc row went unmeasured outside
       make.
     - minor
     - The bench puts the project on its path, as the s2model bench does.
     - ``signoff sim signoff/pixel.toml ktc --corner tt`` from a plain
       shell
     - Fixed.
   * - W9
     - The primitives datasheet gave M_S2 up to 3.61 um long with M_S1 at
       2.75 um, but the build refuses anything above 2.90 um.
     - minor
     - The datasheet gives 0.76 um to 2.90 um.
     - tests/test_pixel_variants.py, one grid step inside and outside each
       end
     - Fixed.


10 Findings of the row-driver step
==================================

The following cases were found while the 16-row column and its benches
were built, first on the schematic column (``signoff sim signoff/rowdrv.toml
psc_split --schematic``) and then on the extracted one (``signoff run
signoff/rowdrv.toml``). No limit was eased. They are listed in the
following table.

.. list-table:: Findings of the row-driver step
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - X1
     - With 0.42/1 latch PMOS, the 2000 TG level shifters of the column
       drew 17 uA each in contention as they switched. The 34 mA lifted
       group A's rail to 1.87 V through its route, the input NMOS, whose
       source sits on that rail, lost to the latch, and every shifter
       stayed half-switched with the TG lines at VBOOST.
     - serious
     - The latch PMOS are 0.42/4, so the contention current through the
       route leaves the input NMOS most of its drive.
     - psc_shared and psc_split, whose sequence checks need the TG lines
       to fall (a saturated N1 and the twin's reset level)
   * - X2
     - ngspice read a node of a resistor line that shares its name with a
       .param (vdd, vboost) as that parameter, so the column's VDD and
       VBOOST ports were left open inside the strap chains.
     - minor
     - The benches name those rails vdd_rail and vboost_rail.
     - tests/test_rowdrv_benches.py, which refuses a bench resistor on a
       node named vdd or vboost
   * - X3
     - ngspice dropped an m given on the instance of a subcircuit whose
       devices are kit subcircuits, so the 1984-row copy counted once.
     - minor
     - The copy is the schematic row with m on every device, written by
       tools/make_psc.py.
     - tests/test_rowdrv_benches.py
   * - X4
     - A twin with its S2 at 0 V throughout keeps no reset level on N2.
       The SEL lines bounce with group C's rail, turn M_SEL partly on and
       reach pixel a's N2 through SF2 alone, so a clean split column read
       8 mV to 16 mV.
     - serious
     - The twin's S2 samples the same reset level on an ideal source and
       sits at 0 V from then on. Each kind of pixel has its own column and
       sink, where a 0 V column had pulled Y down.
     - psc_split, 0.035 mV to 0.098 mV on the extracted column
   * - X5
     - Under the shared rail the TG lines' fall at the end of transfer
       lifts the S2 lines by about 0.6 V and takes 178 mV to 1217 mV off a
       saturated pixel's held differential, before the S1 and PC edge that
       shared_attenuates measures.
     - serious
     - None needed in the split column, which is the design and keeps that
       loss under 0.02 mV. The shared column is the study's example of
       what fails, and its row keeps the definition of the plan.
     - psc_shared and psc_split, figure loss_transfer_mv
   * - X6
     - One 4/0.5 PMOS pull-down brought RST within 10 mV of VRSTL in 96 ns
       at ss, 85 C, past the 90 ns that the pixel sequence leaves before
       the FD reset phase ends.
     - minor
     - Two 3/0.5 PMOS in parallel, 47 ns to 67 ns over the nine points
       with VBOOST regulated and at 3.3 V on the extracted row.
     - tests/test_rowdrv_measures.py (rowedges on the schematic) and
       ``signoff sim signoff/rowdrv.toml rowedges --at temp=-40,27,85``
   * - X7
     - The S1, S2 and PC lines of all 2000 rows rise together at the reset
       sample and pull VDD down through its route, so S2 reaches only
       about 2.6 V before it falls 1.5 us later.
     - minor
     - None in this step. The reset level is still sampled (about 1.2 V
       of held differential), and the rise belongs with the slope trim's
       timing of the sample phases.
     - the S2 plot of doc/rowdrv.rst, Section 5


11 Findings of the pump circuit step
====================================

The following cases were found while the pump's schematic was designed and
sized, on runs of benches/pump.sp through licop.spice and
``signoff sim signoff/pump.toml pump --schematic``, with the device stress
read by licop.stress. No limit was eased. They are listed in the following
table.

.. list-table:: Findings of the pump circuit step
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - K1
     - A dynamic (StrongARM) latch on the divider tap kicked charge into the
       megohm divider on every clock and lifted the tap by over 1 V, so the
       pump ran about 0.9 V above its code.
     - serious
     - Each comparator is a continuous amplifier followed by a
       transmission-gate latch that is open while CLK is high.
     - the trim search of benches/pump.sp, which lands a code within 0.1 V
       of 4.0 V at every point
   * - K2
     - The body of res_xhigh_po carries a voltage coefficient whose square
       overflowed in ngspice's first Newton steps at -40 C ("out of range
       for ^"), which voids a run.
     - minor
     - The divider and the bias resistor are res_high_po.
     - every run of the study and of the nine-point simulation, none with
       an ngspice error
   * - K3
     - The middle nodes of NAND stacks in the clock gate and the latch went
       0.45 V below ground, and once past 6 V, when both gates of a stack
       fell together.
     - minor
     - The clock passes a transmission gate enabled by a slow NAND3, and the
       latches use transmission gates.
     - stress_gate_v and junction_fwd_v of the settling and boosted-phase
       transients
   * - K4
     - With the output PMOS gated by the other flying node, whose low level
       is near VDD, a 4 V output left them under a volt of drive. A flying
       node rose about 1 V past the output and forward biased the PMOS's p+
       junction. Switching the well to the higher node lagged by a
       threshold, with the same result.
     - serious
     - The output PMOS sit in the output's well and their gates swing from
       0 V to VBOOST through level shifters of their own.
     - junction_fwd_v of the boosted phases, 0.26 V to 0.34 V at tt, 27 C,
       ss, 85 C and ff, -40 C
   * - K5
     - The bottom plates began to rise before the output PMOS gates had
       fallen, and a flying node rose 0.9 V past the output in the first
       half nanosecond.
     - serious
     - Inverters of 1 um channel delay each bottom plate behind the gate
       drivers: two in the circuit step, four since finding N9.
     - junction_fwd_v of the boosted phases
   * - K6
     - At power-up the precharge PMOS, whose well is VBOOST, conducts
       through its VDD junction until VDD passes its threshold. With VDD
       ramping in 2 us the junction reads 0.97 V to 1.16 V between
       terminals, which includes the models' body resistance.
     - serious
     - Fixed in the layout step. The precharge is two native NMOS
       (nfet_05v0_nvt 10/0.9) gated by the inverse of EN, which hold only n+
       junctions on the substrate and stop a native threshold short of VDD.
       A well switched to the higher of VDD and VBOOST had lagged by a
       threshold in the same way as in finding K4.
     - row junction_fwd on the extracted pump, whose start-up transient
       ramps VDD from 0 V (doc/pump.rst, Section 4)
   * - K7
     - pytest.approx adds an absolute tolerance of 1e-12 unless told
       otherwise, so comparisons of femtofarads, of noise densities in
       V2/Hz and of integrated noise passed whatever the value, in
       tests/test_moscap_capacitance.py, test_noise.py, test_storage.py and
       test_pump_circuit.py. Found while the MIM capacitance test passed at
       5.8 % against a 5 % bound.
     - minor
     - Those comparisons give abs=0. All of them still pass.
     - the tests named, and tests/test_mimcap.py


12 Review of the plan after the pixel step
==========================================

A review of the plan after the pixel step, with short toy ngspice runs on
the combined sky130 library and a second simulation of the signed-off
pixel, gave the findings below. Their ids are the review's own and differ
from the P ids of Section 5. The findings that this project's steps have
reached so far are listed with what covers them in the following table.

.. list-table:: Findings of the review after the pixel step
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P1
     - MOS capacitors stacked under the reservoir's MIM break the pump's
       CI budget, because each extracted BSIM4 instance adds about 0.14 s
       per simulated microsecond.
     - serious
     - The reservoir is MIM only. Stacking may return only as at most 16
       large devices, once a timed pump sign-off shows that it fits.
     - tests/test_pump_layout.py counts the MOS instances of the extracted
       pump (170) and fails above the number with which the sign-off was
       timed; the timed ``signoff run signoff/pump.toml`` in doc/pump.rst,
       Section 5
   * - P2
     - The RST pull-down onto VRSTL is body-biased, so a slope-trim bank
       gated from 3.3 V logic stalls the RST line above VRSTL.
     - serious
     - RST reaches VRSTL within 10 mV with nothing in its path gated from
       the 3.3 V swing, and the slope trim acts on S1 and S2 only.
     - the slope-trim step (item:slope_trim); not examined in the pump step
   * - P3
     - The 16x16 tile cannot run its benches in the CI time left.
     - serious
     - The tile's benches hold the pump's clock and drive VBOOST through a
       port, and one short bench runs the pump live at tt.
     - the tile step (item:tile16); not examined in the pump step
   * - P4
     - The shared-strap figures predate the clamp, so the merged-rail fault
       may fall under the 1 mV of split_holds.
     - minor
     - The row-driver benches measure the fault with the clamped pixel.
     - fault rail_merge of signoff/rowdrv.toml (Section 10)
   * - P5
     - VRSTL sinks the charge of every falling RST line (15.2 nC per frame,
       about 35 mA at peak), not the clamp current. A 30 um MIM unit cell
       gives 1.82 pF, not 1.9 pF.
     - minor
     - Both corrected. The pump's capacitors are rounded to whole unit
       cells and simulated again.
     - cells/pump_boost.spice carries the drawn sizes (9, 9 and 256 cells
       of 1.818 pF in the kit's model), and
       ``signoff sim signoff/pump.toml pump --schematic`` gives the figures
       at the rounded sizes in doc/pump_study.rst, Section 4; the VRSTL
       current belongs to the row-driver benches and was not examined in
       the pump step
   * - P6
     - The disturbance figure of the signed-off pixel is drift, not the
       pulse.
     - minor
     - None needed for the row, which bounds both.
     - fault s2_low_vt of signoff/pixel.toml
   * - P7
     - The signal range at X is 0.29 V at ss, -40 C, against the plan's
       0.45 V.
     - minor
     - None in the specification, which has no range row.
     - the redist bench's printed levels (doc/pixel.rst)


13 Findings of the pump layout step
===================================

The following cases were found while the pump was drawn and signed off on
its extracted netlist, with ``signoff run`` and ``signoff sim`` of
signoff/pump.toml and a few ngspice runs of benches/pump.sp through
licop.spice. No limit was eased. They are listed in the following table.

.. list-table:: Findings of the pump layout step
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - N1
     - The metal of neighbouring MIM capacitors stood 0.92 um apart, under
       the 1.2 um between bottom plates of the KLayout deck (capm.2b) and
       the 1.34 um from capm to another met3 of Magic (capm.11).
     - minor
     - The unit cells stand 1.5 um apart.
     - drc of ``signoff run signoff/pump.toml``
   * - N2
     - A full via3 array in each of the 274 unit cells made a 97 MB GDS and
       a DRC of 156 s.
     - minor
     - The unit cells take a via3 every 2 um (mimcap.draw's via_space); the
       GDS is 5.7 MB and DRC takes about 20 s.
     - drc of ``signoff run signoff/pump.toml``
   * - N3
     - In the start-up transient the clock swung 3.3 V while VDD was still
       at 0 V, and lifted the comparator latch 0.49 V past VDD through the
       gate capacitance, which read as a forward junction.
     - minor
     - VREF, the clock and the trim bits of the bench ramp with VDD, as
       circuits on VDD would. This is a change of the bench only.
     - junction_fwd_v of the start-up transient
   * - N4
     - On the extracted pump the terminal lines of a level shifter's two
       outputs ran side by side for 40 um to 60 um (8.5 fF), and the output
       that had just been released went 0.47 V below ground when the other
       fell.
     - serious
     - The NMOS stand at the upper edge of their band and the signal tracks
       start there, so the lines are short (3.3 fF). That left 0.39 V at
       ss, -40 C, against 0.4 V. The level shifters' PMOS pair then went
       from 1 um to 2 um, so the released output is pulled up while the
       other falls (0.361 V at ss, -40 C in a start-up run of the extracted
       netlist with the wider pair).
     - row junction_fwd on the extracted pump
   * - N5
     - The enable inverter (0.42/1 um) drives the gates of the native
       precharge, which couple to VBOOST, and each VBOOST step pushed enb
       0.44 V below ground.
     - serious
     - The enable inverter is 2/4 um.
     - row junction_fwd on the extracted pump
   * - N6
     - With ngspice's default trapezoidal integration, the settling run at
       tt, -40 C on the extracted pump stopped with a time step too small.
     - minor
     - The pump's runs use gear integration ([spice] options of
       signoff/pump.toml).
     - every run of ``signoff run signoff/pump.toml``
   * - N7
     - The fault entry that shorts a flying capacitor runs row boost at all
       nine points, one point at a time, which took over 10 minutes with
       the whole deck.
     - minor
     - A pump that no code brings to 3.9 V ends its run after the trim
       search, with its best level standing for vout_v, since no phase can
       end higher.
     - fault pump_cap_short_spec and the timed sign-off (doc/pump.rst,
       Section 5)
   * - N8
     - The regulated level lies 0.15 V to 0.25 V above the level at which
       the divider trips comparator A (at tt, 27 C and code 8, 4.16 V on the
       schematic against a trip of 4.00 V). While VBOOST climbs, each pulse
       adds about 79 mV, and the decision reaches the clock gate one to two
       clock periods after the tap crosses VREF. The ripple row reads only the idle
       time after the phases, where no pulse comes, so its 2 mV to 8 mV do
       not show the pulse step.
     - minor
     - None in this step. The trim search chooses the code from the level
       that the pump reaches, and aims at 4.03 V, so that row boost holds
       after the slowest recovery (ss, 85 C). The level of neighbouring
       codes can then differ by two steps, and the least level of the
       phases comes out above the window's 4.1 V at some points (stretch
       row vout_window). The plan sized the reservoir at about 140 times
       Cf for 20 mV of ripple, where the study, misled by the idle ripple
       figure, chose 29 times. A reservoir sized by the pulse step, a
       faster comparator or a charge per pulse that shrinks near the level
       belongs to a later revision of the circuit.
     - tests/test_pump_layout.py holds the trip level to the extracted
       divider within half a code; the pulse step is a listed miss in
       tests/test_pump_bench.py
   * - N9
     - With the native precharge, VBOOST stands at about 2.9 V when EN
       rises, and the level shifters and gate drivers on VBOOST are slower
       at the first pulses. On the schematic at tt, 27 C the flying node
       rose 0.74 V past VBOOST before XP1A's gate was down. Longer channels
       in the two delay inverters (2 um, 3 um) let the next stage lift their
       outputs 0.40 V to 0.66 V past VDD.
     - serious
     - Four delay inverters of 1 um channel in each phase. The start-up then
       reads 0.35 V to 0.37 V at tt, 27 C, ff, -40 C and ss, -40 C on the
       schematic, all on a level shifter's output.
     - row junction_fwd of the start-up transient, on the schematic
       (doc/pump_study.rst, Section 4) and on the extracted pump
   * - N10
     - The operating point of the enabled pump fails ngspice's gmin and
       source stepping, and the transient fallback that follows took up to
       3 minutes of a run. On the schematic at tt, 27 C, with the
       boosted-phase run started at the trimmed level, and in the fault run
       of the shorted pump at ss, -40 C, it had not ended after 8 minutes.
     - serious
     - The search and boosted-phase runs start from rest (uic), with VBOOST
       held at its start level for 5 ns, and keep their waveforms from
       20 ns on. The boosted-phase run starts where the search run of its
       code did, 0.1 V under the code's nominal level, and the PD reset
       phase comes at 0.4 us, after the pump has regulated.
     - every run of the nine-point schematic and extracted sign-off and of
       the fault entries
   * - N11
     - On the schematic the junction row reads up to 0.435 V and is over
       0.4 V at three points: 0.401 V and 0.408 V at ss and tt, -40 C on a
       level shifter's released output, and 0.435 V at ff, -40 C on the
       middle node of phase 1's NOR stack about 6 ns after the 20 ns from
       which a run that starts from rest keeps its waveforms. The extracted
       pump reads 0.314 V to 0.368 V, because its wiring adds capacitance
       to VSS on those nodes.
     - minor
     - None in this step. The row is signed off on the extracted pump,
       where it holds 32 mV. A keeper on each level shifter output, or a
       later start of the kept waveforms, belongs to the next revision of
       the circuit and its bench.
     - ``signoff sim signoff/pump.toml pump --schematic`` (doc/pump_study.rst,
       Section 4) and row junction_fwd on the extracted pump

14 Findings of the datasheet review
===================================

A reading of the datasheets against steady-regulation and array runs found
the case in the following table. No requirement is missed by it.

.. list-table:: Findings of the datasheet review
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - T1
     - Datasheets called pump ripple and boost met, and omitted when EN may
       rise, the column's short reset sample and the pixel's image lag.
     - minor
     - Each datasheet states the miss or condition of use.
     - none, a change of documents
