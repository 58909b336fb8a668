.. ----------------------------------------------------------------------------
.. primitives.rst   layout primitive library datasheet
.. ----------------------------------------------------------------------------

==========================
Layout primitive library
==========================

1 Design
========

The primitives are klayout.db generators for the 5 V devices of sky130A
(nfet_g5v0d10v5 and pfet_g5v0d10v5). Each draws its diffusion along x with
the gate fingers across it, contacts every source and drain strip on li, and
joins the fingers of one device with a contacted poly bar. The implants, the
thick-oxide marker and, for an NMOS, the HV tip implant are drawn around each
diffusion and merged when the cell is written. Every NMOS cell carries a p+
guard ring that is its only substrate tie, and the PMOS cell sits in an
n-well tied by an n+ ring. Ports are labelled on met1 in the top cell.

Each generator takes its device sizes and port names from the cell's
schematic in cells/, so a change to the schematic is followed by the layout.
Input that cannot be drawn legally is refused with an error that names the
parameter and the rule.

2 Cells
=======

The representative instances are listed below. Areas are those of
``signoff run signoff/primitives.toml``, which ended in SIGNOFF PASS with
zero DRC errors in the kit's KLayout deck and Magic's full rules and a
matching LVS for every cell.

.. list-table::
   :header-rows: 1

   * - cell
     - ports
     - devices (W/L in um)
     - area (um2)
   * - prim_moscap
     - TOP BOT
     - one nfet_g5v0d10v5 3/3, source, drain and body on BOT
     - 27.98
   * - prim_switch_pair
     - VDD RST FD TG PD VSS
     - two nfet_g5v0d10v5 0.42/6 sharing FD, mirrored
     - 39.16
   * - prim_sf_stack
     - VDD FD X PC VSS
     - SF1 1.5/0.6 over the PC sink 0.42/2, sharing X
     - 22.49
   * - prim_fingers_n
     - D G VSS
     - four nfet_g5v0d10v5 fingers 1/0.5 and two end dummies on VSS
     - 25.18
   * - prim_fingers_p
     - D G VDD
     - four pfet_g5v0d10v5 fingers 1/0.5 and two end dummies on VDD
     - 28.42
   * - prim_guard_ring
     - D G S VSS
     - one nfet_g5v0d10v5 1/0.5 inside its p+ ring
     - 9.19
   * - prim_strap_split
     - A1 A2 B1 B2
     - two met1 segments 1 um by 15 um, 0.5 um apart
     - 30.50
   * - prim_strap_joined
     - A1 J B2
     - the same segments bridged across the gap
     - 30.50

The body of each strap segment carries the met1 resistor marker (GDS 68/13),
so Magic extracts it as sky130_fd_pr__res_generic_m1 between its end pads.
The segment resistance is then part of the extracted netlist that the
row-driver benches simulate.

3 Drawing limits
================

The generators refuse the following inputs.

.. list-table::
   :header-rows: 1

   * - input
     - limit
   * - any coordinate or size
     - multiple of the 0.005 um grid
   * - MOS width
     - at least 0.42 um
   * - MOS length
     - at least 0.5 um (0.9 um for the native nfet_05v0_nvt)
   * - device model
     - nfet_g5v0d10v5, pfet_g5v0d10v5 or nfet_05v0_nvt, of the polarity the generator draws
   * - schematic nf and mult
     - 1 on every device line, one line per finger
   * - guard ring inside
     - at least 1 um in each direction
   * - finger count
     - even and at least 2, so both ends are sources
   * - strap width and gap
     - at least 0.14 um (met1 width and spacing)

4 Source-follower stack gain
============================

The sf_gain row holds SF1 over its PC sink to a gain of at least 0.80. The
bench (benches/sfstack.sp) biases the sink from a diode-connected copy fed by
an ideal 0.5 uA reference and takes the slope of V(X) over FD from 2.2 V to
2.8 V. The figures below are those of ``signoff run
signoff/primitives.toml`` on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - corner
     - -40 C
     - 27 C
     - 85 C
   * - tt
     - 0.832
     - 0.829
     - 0.826
   * - ss
     - 0.829
     - 0.826
     - 0.824
   * - ff
     - 0.835
     - 0.832
     - 0.829

At tt, 27 C the bench reads 0.8289 on the schematic, against 0.8289 from two
separate operating points and 0.8292 from gm/(gm + gmbs + gds) of the
operating point (tests/test_sfstack_bench.py).

5 MOS capacitor
===============

The capacitance of prim_moscap's schematic was simulated by an ngspice AC run
at 1 kHz for each gate bias (``curve_at`` in tests/test_moscap_cv.py, 27 C).

.. list-table::
   :header-rows: 1

   * - corner
     - 0.3 V
     - 0.9 V
     - 1.5 V
     - 2.2 V
     - 3.0 V
   * - tt
     - 15.29 fF
     - 25.63 fF
     - 26.34 fF
     - 26.60 fF
     - 26.78 fF
   * - ss
     - 14.68 fF
     - 25.47 fF
     - 26.24 fF
     - 26.52 fF
     - 26.69 fF
   * - ff
     - 15.97 fF
     - 25.79 fF
     - 26.44 fF
     - 26.70 fF
     - 26.87 fF

From 0.9 V to 3.0 V the capacitance stays within 3 % of its mean, so the
storage range ends at the 0.9 V knee. The hand value at 1.5 V is 27.26 fF:
the oxide capacitance of the kit's model card (toxe 11.6 nm) over the C-V
length, plus both gate overlaps. The simulation is 3.4 % below it
(tests/test_moscap_capacitance.py).
