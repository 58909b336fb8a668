.. ----------------------------------------------------------------------------
.. pixel.rst   8T global-shutter pixel datasheet
.. ----------------------------------------------------------------------------

==========================
8T global-shutter pixel
==========================

1 Design
========

pixel8t is a voltage-domain global-shutter pixel of NMOS 5 V devices on a
15 um pitch. The photodiode integrates on PD and is transferred to FD by
M_TG. SF1 buffers FD onto X, which M_PC loads with 0.5 uA, and M_S1 and M_S2
sample the reset level onto N2 (C2) and the signal level onto N1 (C1) for
every pixel at once. In the row read SF2 and M_SEL put N2 on the column,
first as the reset level and then after M_S2 has shared the charge of C1
and C2, so the column sees half of the held difference.

FD and PD are reset in subthreshold (a soft reset), so each frame keeps
part of the previous frame's level (image lag). A dark frame after a
saturated one reads a false signal. Lag has no row in the locked pixel
table and has not been characterised.

The schematic is cells/pixel8t.spice, and licop.blocks.pixel draws it from
the primitives with the sizes that the schematic gives. The devices are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - device
     - drain
     - gate
     - source
     - W/L (um)
     - note
   * - M_RST
     - VDD
     - RST
     - FD
     - 0.42/6
     - matched with M_TG, 2.5 um2 of gate for the dark offset
   * - M_TG
     - FD
     - TG
     - PD
     - 0.42/6
     - stacked with M_RST, TG next to the photodiode
   * - C_FD
     - VSS
     - FD
     - VSS
     - 2/3
     - MOS capacitor that holds FD up against the charge of M_RST and M_TG
   * - M_SF1
     - VDD
     - FD
     - X
     - 1.5/0.6
     -
   * - M_PC
     - X
     - PC
     - VSS
     - 0.42/2
     - SF1's sink with PC at VPC
   * - M_S1
     - X
     - S1
     - N1
     - 0.42/2.75
     - matched with M_S2, so their opening pedestals cancel in N2 - N1
   * - M_S2
     - N1
     - S2
     - N2
     - 0.42/2.75
     -
   * - C1, C2
     - VSS
     - N1, N2
     - VSS
     - 3/3
     - identical MOS capacitors, mirrored
   * - M_SF2
     - VDD
     - N2
     - Y
     - 1.5/0.6
     -
   * - M_SEL
     - Y
     - SEL
     - COL
     - 1/0.5
     -
   * - D1
     - PD (cathode)
     -
     - VSS (anode)
     - 87.08 um2, 41.5 um
     - sky130_fd_pr__diode_pw2nd_11v0, L-shaped

Every MOS device is nfet_g5v0d10v5 with ad, as, pd and ps of its drawn
diffusion. C_FD is not in the plan's device list. It was added because FD
alone is about 2 fF, and at that size the charge that M_RST and M_TG leave as
they open took FD to 1.5 V to 1.9 V and X below the capacitor knee (finding
D1 of the design review).

2 Ports
=======

The ports, in the order of the schematic and of signoff/pixel.toml, are
listed in the following table.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - runs
     - level
   * - RST
     - met2
     - along the row
     - VBOOST high, 2.1 V low
   * - TG
     - met2
     - along the row
     - VBOOST high, 0 V low
   * - PC
     - met2
     - along the row
     - VPC high, 0 V low
   * - S1, S2, SEL
     - met2
     - along the row
     - VDD high, 0 V low
   * - COL
     - met1
     - along the column
     - column sink of 0.5 uA
   * - VDD
     - met2
     - along the row
     - 3.3 V
   * - VSS
     - met1 (ring)
     - around the pixel
     - 0 V
   * - PD
     - met1
     - local
     - open in an array

FD, X, N1, N2 and Y are labelled in the top cell, so benches can probe them
on the extracted netlist.

RST's low level is the clamp of the architecture plan. M_RST then holds a
saturated FD up, so a saturated N1 stays between -0.03 V and 0.35 V, where
M_S1 and M_S2 stay off in the hold. The RST driver therefore needs a 2.1 V
rail.

3 Timing
========

The benches run the global phase and one row read as listed in the following
table. S1 and S2 open on 50 ns edges, and every other edge takes 10 ns.

.. list-table::
   :header-rows: 1

   * - phase
     - time (us)
     - lines
   * - PD reset
     - 0 to 1
     - RST and TG at VBOOST, TG low at 0.9
   * - exposure
     - 1 to 3
     - photocurrent into PD, RST still at VBOOST
   * - FD reset
     - 3 to 4
     - RST low at 3.9
   * - reset sample
     - 4 to 6
     - PC at VPC, S1 and S2 high, S2 falls at 5.9
   * - transfer
     - 6 to 7
     - TG at VBOOST until 6.9
   * - signal sample
     - 7 to 9
     - S1 falls at 8.9
   * - end of sampling
     - 9.05
     - PC low
   * - hold
     - from 9.06
     - everything low
   * - row read
     - 11 to 12.5
     - SEL high, S2 high from 11.5 to 11.9

The sequence drives VDD and every row line from ideal sources at the
levels of the port table, not from row drivers. The other rails are listed
in the following table.

.. list-table::
   :header-rows: 1

   * - rail
     - level
     - source in the benches
   * - VBOOST
     - 4.0 V at tt, 3.9 V at ss, 4.1 V at ff
     - ideal source, at the low edge of the pump's window at ss and at its
       high edge at ff
   * - VPC
     - 0.985 V at tt, 27 C
     - ideal 0.5 uA reference into a diode-connected 0.42/2 device, a copy
       of M_PC
   * - COL sink
     - 0.5 uA, and 90 % of it down to about 0.1 V on COL at every corner
       from -40 C to 85 C
     - ideal 0.5 uA reference into a diode-connected 8/2 device, mirrored
       by an 8/2 sink on COL (benches/column_sink.inc)

Every device of the table is an nfet_g5v0d10v5, and the PC line follows VPC
while PC is asserted. The VPC level is the operating point of ``signoff
sim signoff/pixel.toml ktc --corner tt``.

The pixel's own benches start transfer 50 ns after their S2 edge ends,
which holds only for an unloaded S2 line. In a 2000-row column the S2 lines
of every row fall together, 8 nF through group B's 54.6 ohm route. They
stay above the M_S2 threshold (0.74 V) until about 0.65 us and reach 50 mV
at about 1.83 us, from the route alone (Design review of the plan, Section
2b, case S1, with the figures checked in the Design review, Section 4.1).
Transfer in an array must therefore wait until the loaded S2 line is below
50 mV. Otherwise M_S2 still conducts as N1 falls, N2 follows it down and a
saturated pixel reads dark.

The S1 and S2 lines also rise through the VDD route in an array, so the
reset sample must last until they have settled. The row-driver column's
1.5 us is too short (failing).

4 Layout
========

The pixel sits inside one p+ guard ring whose centre line is the abutment
line, so abutted pixels share it. The ring is the pixel's only substrate
tie. Its drawn layers stand 0.265 um past the line, so the abutment step is
14.47 um and the cell box is 15.00 um by 15.00 um.

The devices form a band along the bottom of the ring. The lower row holds
C1 and C2 as a mirrored pair and the two followers on one diffusion
(PC-X-SF1-VDD-SF2-Y-SEL). The upper row holds M_S1 and M_S2 with their N1
and N2 strips over the gates of C1 and C2, and M_RST and M_TG stacked with
TG's bar facing the photodiode. C_FD stands in the photodiode's lower-right
corner, over the pair's FD strip. The photodiode fills the rest of the ring
less 0.45 um to every side, 13.40 um by 7.35 um less C_FD's 3.88 um by
2.94 um corner, and nothing but its own contact pad lies over it.

The row lines run on met2 from edge to edge over the band, COL runs on met1
inside the ring's right side, and the ring carries met1 only on its left and
right sides, so COL crosses the top and bottom. The storage nodes are wired
on li, X on met2 and FD on met1.

pixel8t_array is 2 by 2 pixels at the abutment step. It is signed off with
the pixel, so the shared ring and the lines across the edges pass DRC and
LVS, and its schematic names each row's lines and each column's COL once.

5 Signal range
==============

The signal range at X runs from its reset level down to the 0.9 V knee of
the capacitors, and every bench takes half of it as the test signal. The
levels of the redist bench on the extracted netlist (``signoff run
signoff/pixel.toml``) are listed in the following table.

.. list-table::
   :header-rows: 1

   * - corner
     - temperature (C)
     - FD reset (V)
     - X reset (V)
     - range (V)
   * - tt
     - -40, 27, 85
     - 2.52, 2.62, 2.69
     - 1.33, 1.47, 1.60
     - 0.43, 0.57, 0.70
   * - ss (VBOOST 3.9 V)
     - -40, 27, 85
     - 2.42, 2.51, 2.59
     - 1.19, 1.34, 1.46
     - 0.29, 0.44, 0.56
   * - ff (VBOOST 4.1 V)
     - -40, 27, 85
     - 2.63, 2.72, 2.80
     - 1.47, 1.61, 1.74
     - 0.57, 0.71, 0.84

6 Sign-off
==========

``signoff run signoff/pixel.toml`` ends in SIGNOFF PASS. DRC, LVS and
extraction pass for pixel8t and pixel8t_array, the three faults are caught,
and every pixel row is met on the extracted netlist. The stretch row ktc,
which gates nothing, is met at ss only. The rows are listed in the following
table.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - worst
     - where
     - range over the points
   * - ratio
     - redist.ratio
     - 0.47 to 0.53
     - 0.487
     - ff, 85 C
     - 0.487 to 0.497
   * - gain
     - sfgain.a1
     - at least 0.80
     - 0.822
     - ss, 85 C
     - 0.822 to 0.834
   * - droop
     - droop.dv_mv
     - at most 5 mV
     - 1.95 mV
     - ss, 27 C
     - 1.33 mV to 1.95 mV
   * - disturb
     - disturb.dv_mv
     - at most 1 mV
     - 0.50 mV
     - ss, 85 C
     - 0.32 mV to 0.50 mV
   * - offset_sigma
     - cds.offset_mv, sigma of 40 samples
     - at most 2 mV
     - 1.45 mV
     - tt, -40 C
     - 0.83 mV to 1.45 mV
   * - pitch_x, pitch_y
     - pixel8t.width_um, height_um
     - at most 15 um
     - 15.00 um
     - box
     -
   * - s2_model
     - s2model.err_pct
     - at most 5 %
     - 3.60 %
     - ff, 85 C
     - 1.35 % to 3.60 %, doc/s2model.rst
   * - ktc (stretch)
     - ktc.noise_mv
     - at most 0.5 mV
     - 0.538 mV
     - ff
     - 0.499 mV to 0.538 mV, met at ss only (doc/ktc.rst)

The faults of the specification are caught as listed in the following table.

.. list-table::
   :header-rows: 1

   * - fault
     - change
     - caught by
   * - c2_half
     - C2 at 1.5/3
     - spec:ratio, 0.683 to 0.861
   * - s2_low_vt
     - M_S2 on nfet_05v0_nvt at 0.42/1, LVTN over its gate
     - spec:disturb, 18.5 mV to 252 mV
   * - guard_ring
     - ring left out of the layout
     - drc, Magic LU.2

7 Checks
========

tests/test_pixel_study.py compares three bench figures with the extracted
pixel's own capacitances, currents and levels at tt, 27 C.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - second figure
     - tolerance
   * - redist.ratio
     - 0.4894
     - C1/(C1 + C2) from an AC run at the held levels, 0.4793 (C1 28.0 fF,
       C2 30.5 fF); swapped, 0.521
     - 0.015
   * - sfgain.a1
     - 0.82754
     - SF1's DC slope between the same FD levels, 0.82754
     - 0.01
   * - droop.dv_mv of the dark, half-range and saturated pixel
     - 1.33, 1.21, 1.33 mV
     - DC leakage over 10 ms plus the coupling of X, Y and FD from AC,
       1.32, 1.20, 1.35 mV
     - 20 %

The ratio that the bench reads keeps the S2 pedestal and the capacitors'
slope over the swing, which the AC run leaves out. The droop is set mostly
by X and Y floating up in the hold and not by leakage (finding D4 of the
design review).
