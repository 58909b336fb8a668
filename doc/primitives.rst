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
joins the fingers of one device with a contacted poly bar. The bar's licons
sit 0.19 um from an n+ diffusion (licon.14) and 0.235 um from a p+ one
(licon.9 and psdm.5a), and the bar is 0.27 um wide. The implants, the
thick-oxide marker, the HV tip implant of an NMOS and the n-well of a PMOS
are drawn around each diffusion, so a device is legal without a ring.

Every device primitive has two forms. Drawn ring-less, it goes into a
caller's canvas at an origin, mirrored left to right or top to bottom where
asked, and returns a part: its ports (net, layer and box), its diffusion
boxes and the extent of its poly and li. A block places one guard ring
around any set of parts and routes their ports. Drawn alone, the same
primitive sits in its own ring with every port on met1, which is the form
that the primitives sign-off judges.

Each generator takes its device sizes and port names from the cell's
schematic in cells/, so a change to the schematic is followed by the layout.
Input that cannot be drawn legally is refused with an error that names the
parameter, the value and the rule, and a builder puts the schematic device
and its file in front (``XSEL in cells/pixel8t.spice: w = 1.503 um is off
the 0.005 um grid``). A length must be a number in um. A string is refused,
and so is a value under 1e-4 um, which is taken for a length in metres
(w=3u).

Each source and drain strip carries a column of licons and a li strip over
it. The column is centred on the diffusion, but moves away from the gate
bar, or loses one licon, where the strip's li would come within 0.17 um of
the bar's li (li.3). A strip's met1 pad holds its mcons at least 0.23 um from
the bar's li, so that its met1 keeps 0.14 um (m1.2) from the bar's pad, and
a pad that must grow to the minimum met1 area grows away from the bar. The
shared strip of a series pair whose bars lie on opposite sides is held clear
of both. Drawn by the generators as they stood before these rules, 49 of
1117 moscap widths at L 2.5 um (0.42 um to 6.0 um in 0.005 um steps, failing
on a 0.34 um period, the licon pitch) and 198 of 517 switch-pair widths at
L 1 um (0.42 um to 3.0 um) broke li.3, m1.2 or npc.2 in the spacing check
of the period test in tests/test_generators.py, run over those widths. Drawn
now, none does.

1.1 Guard ring
--------------

The ring is a 0.17 um p+ tap, as wide as its licons, because licon.7 asks
the tap's enclosure along the side only. It keeps 0.37 um from an n+
diffusion (hvdifftap.15b), 0.185 um from the poly and li of a part, 0.45 um
from a photodiode island and 0.17 um from a met1 port. Each side carries its
tap alone, with licons and li, or up to met1, so that a block can cross a
side on li or met1. A ring may be given by its centre line instead of its
inner edge, so that abutted blocks share it. Such a ring keeps its cut rows
half a space inside the abutment lines, and the cuts of abutted copies
then either coincide or keep their spacing.

1.2 Clean-up
------------

When a cell is written, its select implants, npc, HVI, HV tip implant and
n-well are read through the whole hierarchy, and every space narrower than
the layer's spacing rule is filled in the top cell. A space of exactly the
rule value is left open. The fill keeps clear of the other select implant,
of the p+ tap and diffusion (hvntm.6a) and, for the n-well, of the p+ tap
(hvdifftap.20) and the n+ diffusion. Two primitives at the minimum
diffusion spacing therefore leave no notch, whether they are instances or
drawn into one canvas.

1.3 Native devices
------------------

A native nfet_05v0_nvt is drawn like the thick-oxide NMOS, with LVTN over
its gates only, 0.18 um past each gate (lvtn.4b). Magic takes a gate under
LVTN, n+ implant and HVI for nfet_05v0_nvt, unless a thick-oxide gate
without LVTN lies within 0.35 um of it. Where a series pair joins a native
and a thick-oxide device, the shared strip is 0.415 um long instead of
0.29 um, so the LVTN edge keeps 0.235 um from the other gate (lvtn.3b, which
exceeds the 0.18 um of lvtn.3a). A stacked pair of native switches gets one
LVTN box over both rows, because the 0.11 um between their own boxes is
below lvtn.2.

At clean-up, LVTN gaps narrower than 0.38 um are filled as for the other
marker layers, keeping 0.235 um from every gate without LVTN. The written
cell is then checked for lvtn.1a, lvtn.2, lvtn.3a, lvtn.3b, lvtn.4b and
lvtn.13 and for gates partly under LVTN, and a cell that breaks any of them
is refused. The signoff KLayout deck (sky130A_mr.drc) checks only lvtn.1a
and lvtn.2, and Magic checks lvtn.3a and lvtn.3b only for thin-oxide LVT
devices, so this check is the one that holds the other rules.

A series pair with a native second device, and one with a native first
device, each in its own ring, had zero DRC errors in both decks, matched
LVS with the native device extracted as nfet_05v0_nvt, and matched their
schematic junctions (tests/test_native.py, which runs ``signoff run
--only drc,lvs`` on a throw-away configuration).

1.4 Rules
---------

Every spacing that a generator uses is an entry of the rule table in
licop/tech.py, with the kit rule it comes from. The entries that licop
works out itself are the following.

.. list-table::
   :header-rows: 1

   * - entry
     - value (um)
     - source
   * - mos.sd_length
     - 0.29
     - licon with 0.06 to each side (licon.11, and licon.5c at an end strip)
   * - mos.bar_width
     - 0.27
     - licon with licon.8 above and below
   * - ring.width
     - 0.17
     - licon.7, enclosure along the side only
   * - ring.diff_space
     - 0.37
     - hvdifftap.15b, which with hvntm.3 keeps hvntm.6a
   * - ring.extent_space
     - 0.185
     - licon.9 and psdm.5a, less licon.8
   * - island to ring
     - 0.45
     - hvdifftap.25 across a 0.17 um shared ring
   * - native gate to other gate
     - 0.415
     - lvtn.4b and lvtn.3b, along a shared diffusion
   * - strip li to bar li
     - 0.17
     - li.3, which sets the highest licon of a strip
   * - bar li to a strip's mcon
     - 0.23
     - m1.4 of the bar's pad, m1.2, and m1.5 of the strip's pad
   * - npc fill to a diffusion licon
     - 0.09
     - licon.4 (the fill between two gate bars)
   * - photodiode island side
     - 0.33
     - hvntm.1, less hvntm.3 on each side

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
     - 23.42
   * - prim_cap_pair
     - C1 C2 VSS
     - two nfet_g5v0d10v5 3/3 capacitors, mirrored, in one ring
     - 41.52
   * - prim_switch_pair
     - VDD RST FD TG PD VSS
     - two nfet_g5v0d10v5 0.42/6 sharing FD, mirrored
     - 29.84
   * - prim_sf_stack
     - VDD FD X PC VSS
     - SF1 1.5/0.6 over the PC sink 0.42/2, sharing X
     - 16.90
   * - prim_series_pair
     - X S1 N1 S2 N2 VSS
     - M_S1 0.42/0.5 and M_S2 0.42/5, sharing N1
     - 16.28
   * - prim_fingers_n
     - D G VSS
     - four nfet_g5v0d10v5 fingers 1/0.5 and two end dummies on VSS
     - 18.70
   * - prim_fingers_p
     - D G VDD
     - four pfet_g5v0d10v5 fingers 1/0.5 and two end dummies on VDD
     - 22.21
   * - prim_guard_ring
     - D G S VSS
     - one nfet_g5v0d10v5 1/0.5 inside its p+ ring
     - 6.72
   * - prim_photodiode
     - PD VSS
     - one diode_pw2nd_11v0, an n+ island of 8 um by 5.5 um
     - 68.16
   * - prim_strap_split
     - A1 A2 B1 B2
     - two met1 segments 1 um by 15 um, 0.5 um apart
     - 30.50
   * - prim_strap_joined
     - A1 J B2
     - the same segments bridged across the gap
     - 30.50
   * - prim_polyres
     - R1 R2 VSS
     - three res_high_po_0p35 segments of l 5, 10 and 20 in series
     - 80.82

The series pair replaces the fixed switch pair and source-follower stack.
Its two devices may differ in size, and every terminal is a net of the
caller's. Where the widths differ, the narrower device's bar is placed on
the far side and its diffusion is stepped 0.075 um clear of the wider one
(poly.4). The matched switch pair is its equal-size form and refuses
unequal devices. A stacked form puts the two switches in two rows, mirrored
about the line between them, 0.47 um apart so that their gate endcaps keep
poly.2, with COM joined on li.

The photodiode is an n+ island under nsdm, HVI, the HV tip implant and the
diode marker (GDS 81/23), where Magic extracts it as
sky130_fd_pr__diode_pw2nd_11v0 with its area and perimeter. Its size comes
from the schematic's area and perim. It has one licon in a corner, so that
li covers as little of it as possible.

The body of each strap segment carries the met1 resistor marker (GDS 68/13),
so Magic extracts it as sky130_fd_pr__res_generic_m1 between its end pads.
The segment resistance is then part of the extracted netlist that the
row-driver benches simulate.

Every MOS device line in cells/ carries ad, as, pd and ps equal to the drawn
diffusion, with a piece shared by two devices split between them.
tests/test_junctions.py measures them from each built layout and compares
every device of every cell. Magic splits a shared piece the same way, but
where a device has both terminals on one net (a dummy finger, a MOS
capacitor) it puts the whole net's diffusion on one terminal, so its
extracted ad and as differ from the schematic there.

3 Pixel floorplan
=================

licop.blocks.pixel places the pixel's devices, ring-less, in a band along
the bottom of one shared ring, with the photodiode above them. The pitch
rows of the pixel read the bounding box of every drawn layer, and the
ring's HVI stands 0.265 um past the abutment line, so the abutment step is
14.47 um for a 15 um box. Every n+ diffusion keeps 0.45 um from the ring, so
that the diffusions of abutted pixels are 1.07 um apart across it
(hvdifftap.25), which leaves 13.40 um of room for the band.

The band has two rows. The lower holds C1 and C2 as a mirrored pair and the
two source followers on one diffusion that shares VDD
(PC-X-SF1-VDD-SF2-Y-SEL). The upper holds M_S1 and M_S2 over the
capacitors and the RST and TG pair, stacked with TG next to the
photodiode. FD's capacitor takes the photodiode's lower-right corner. The
figures below are those of tests/test_pixel_plan.py with the pixel's sizes.
The routed pixel and its sign-off are described in doc/pixel.rst.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - box
     - 15.00 um by 15.00 um
   * - abutment step
     - 14.47 um
   * - room for the band
     - 13.40 um
   * - device band
     - 13.25 um by 6.04 um
   * - room for the photodiode
     - 13.40 um by 7.35 um
   * - corner taken by FD's capacitor
     - 3.88 um by 2.94 um
   * - photodiode island
     - 87.08 um2, L-shaped

M_S1 and M_S2 are placed so that the N2 strip lies over C2's gate, and the
RST and TG pair stands as far right as the lower row reaches, so a shorter
M_S2 leaves the wiring of N1, N2, X and FD as it is. The N2 track keeps to the taller
capacitor's gate, so a smaller C2 does not bring it down onto the follower
strips.

The routed pixel and a 2 by 2 array of it have zero DRC errors in both decks
in the pixel sign-off (``signoff run signoff/pixel.toml``).

4 Drawing limits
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
   * - matched pair, capacitor pair
     - identical devices
   * - pixel M_S1 and M_S2
     - N1 and N2 strips over the gates of C1 and C2, and the device band within the 13.40 um room (M_S2 from 0.76 um to 2.90 um long with M_S1 at 2.75 um)
   * - guard ring inside
     - at least 1 um in each direction
   * - finger count
     - even and at least 2, so both ends are sources
   * - any length
     - a number in um, at least 1e-4 um unless it is 0
   * - photodiode
     - area and perimeter of a rectangle on the grid, at least 0.33 um by 0.37 um; in the pixel, exactly the island that the room leaves
   * - pixel SF1 and SF2
     - equal widths, because they share the VDD strip
   * - pixel PC and SEL
     - narrower than SF1 and SF2, so their gate bars lie below the band
   * - port list of a cell
     - no name twice
   * - strap width and gap
     - at least 0.14 um (met1 width and spacing)

5 Source-follower stack gain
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

6 MOS capacitor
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

7 Netlist of a drawn cell
=========================

Every primitive records each device that it draws, with its nets, and a
cell drawn in its own ring carries that circuit. licop.netlist writes it as a
SPICE subcircuit of kit device lines whose W, L and junction areas and
perimeters are measured from the written layout by licop.junctions, never
taken from the arguments. A piece of diffusion shared by two gates is split
between them, as in the hand schematics. The diode line takes the area and
perimeter of the island under the diode marker, and a strap segment the
width and length of its marked body. Measurement fails on a device with no
gate in its channel, on a drawn gate that no device claims, on a drain and
a source that are not the two sides of one gate, on a port named twice and
on a body net that the ring does not give.

For every cell of the primitives sign-off the generated subcircuit equals
the hand schematic in cells/ device by device: model, terminals, W, L, nf
and the four junction figures, or area and perimeter, or W and L of a strap
(tests/test_netlist.py).

A designer draws one cell at a size of their own from the command line. The
kinds are moscap, cap_pair, switch_pair, series_pair, sf_stack, fingers_n,
fingers_p, nmos (one device in its ring), photodiode (--w and --l are the
island's width and height) and strap (the segment's width and length). The
series pair takes --w2, --l2 and a --model for each device.

.. code-block:: console

   $ python -m licop.primitives moscap --w 4 --l 2.5 --name mycap --out mycap
   $ cd mycap && signoff run mycap.toml --only drc,lvs,pex
   ...
   SIGNOFF PARTIAL mycap (not signed off): 3 passed; not run: lock, lef, spec, rebuilt, goals, faults

The folder then holds mycap.gds, mycap.spice and mycap.toml, and the three
checks run on them with no other file. The configuration holds no
specification row, and signoff's spec check needs one, so the cell is signed
off only once benches and rows are added to it.

8 Size sweep
============

tests/cases/primitive_sizes.toml lists a fixed set of sizes for every kind:
the sizes that failed in the trial, one 0.34 um period of moscap widths at
L 2.5 um and of switch-pair widths at L 1 um in 0.005 um steps, a coarse
grid of W and L from each minimum to 6 um (with nf 2 and 4 for the finger
arrays), unequal widths in both orders and native devices on either side of
a series pair, and the sizes that later checks found. The sizes that a
generator must refuse are listed there as well.

licop.sweep draws all sizes of one kind side by side into one cell,
prim_sweep_KIND, each variant with its own numbered pins (TOP_3). The rings
share one baseline, and a met1 rail along it makes the ring net one port,
because rings that all tap the substrate would otherwise short their ports
in extraction. The schematic of each sweep cell is the netlist of Section 7,
committed in cells/ and compared with a fresh build by signoff's rebuilt
check. `make gds` builds the cells and `make` signs them off with
``signoff run signoff/sweep.toml``. The sizes and the run's figures are
listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - sizes
     - devices
   * - prim_sweep_moscap
     - 119
     - 119
   * - prim_sweep_cap_pair
     - 49
     - 98
   * - prim_sweep_switch_pair
     - 124
     - 248
   * - prim_sweep_series_pair
     - 46
     - 92
   * - prim_sweep_sf_stack
     - 25
     - 50
   * - prim_sweep_fingers_n
     - 104
     - 536
   * - prim_sweep_fingers_p
     - 103
     - 530
   * - prim_sweep_nmos
     - 50
     - 50
   * - prim_sweep_photodiode
     - 26
     - 26
   * - prim_sweep_strap
     - 21
     - 42

In ``signoff run signoff/sweep.toml``, which ended in SIGNOFF PASS, every
cell has zero DRC errors in the kit's KLayout deck and Magic's full rules,
and LVS matches every device and port. The run took 2 min 58 s held to two
cores (taskset), 90 s of it for the fault. The configuration's one
specification row, pair_match, holds every swept capacitor pair to a C1 to C2
difference of at most 1 % of their mean after extraction, because the pixel
relies on mirrored pairs. The bench (benches/pairmatch.py) drives every top
plate at 1.5 V with the same AC signal and reads each plate's current. The
worst pair is the smallest (0.42 um by 0.5 um, 1.03 fF), at 0.201 % to
0.206 % over tt, ss and ff. The fault strip_contacts brings back the
contacts of the trial and must fail the sweep's drc.

tools/size_draw.py draws random sizes within each kind's legal range from a
seed, builds them into sweep cells and runs signoff's drc and lvs on them.
It prints the counts of clean, failing and refused sizes and gates nothing.
``python tools/size_draw.py --seed 1 --count 200`` gave 200 clean sizes of
200, and seeds 2 to 6 at the same count gave 200 of 200 each. An earlier
run with seed 3, before the fix of finding W5 in the design review, failed
four finger arrays, which are now in the size list.

9 MIM capacitor
===============

licop.primitives.mimcap draws sky130_fd_pr__cap_mim_m3_1 as a capm plate
of the schematic's W by L over a met3 bottom plate that surrounds it by
0.14 um (capm.3). The top plate is met4 over a via3 array that keeps
0.2 um inside the capm edge, more than the 0.14 um of capm.4, with 0.2 um
vias at 0.2 um spacing. Magic extracts the capm area over met3 as the
device, with capm's sides as W and L. Drawn alone (prim_mimcap, 4 um by
4 um), the top plate is pinned on met4 and the bottom plate on a 1 um met3
tab. prim_mimcap passes DRC in both decks, LVS and extraction in
``signoff run signoff/primitives.toml``.

A plate under 1 um (capm.1), a size off the 0.005 um grid, a plate too
small for one via3 at its inset and any device other than
sky130_fd_pr__cap_mim_m3_1 (the made-up nokit_cap_mim in the tests) are
refused with an error that names the parameter and the rule.

tests/test_mimcap.py compares the capacitance of the extracted prim_mimcap,
from an AC run, with the kit's model: 2 fF/um2 over (W + 0.15 um)(L +
0.15 um), read from its parameter and model files, plus the met4 plate's
perimeter times the fringe of a metal4 edge over metal3 from the kit's
Magic technology file (70.52 aF/um). The AC run gives 36.43 fF against
35.44 fF, 2.8 % apart, within the test's 5 %. W and L without the 0.15 um
would read 7 % apart, and a plate counted twice would read double.

10 Poly resistor
================

licop.primitives.polyres draws sky130_fd_pr__res_high_po_0p35 as a chain of
straight vertical segments of 0.35 um poly, placed side by side at a pitch
of 0.56 um, which leaves the 0.21 um of poly.2 between precision resistors.
The body of each segment is the poly under the poly resistor marker
(GDS 66/13). Past each end of the body the poly runs on for a 2.08 um
contact head, which holds one 0.19 um by 2 um licon and a li pad that
encloses it by 0.08 um (li.5). One box each of p+ implant (0.11 um past the
poly), npc (0.095 um) and the precision resistor implant rpm (0.2 um past
the poly and at least 1.27 um wide) covers the whole chain. The part's
extent keeps a ring's tap 0.48 um from the poly (poly.9). The substrate is
the body terminal, and the primitive draws no tap of its own.

Magic takes the poly under rpm, the marker, p+ implant and npc for the
body, and ends it 0.08 um inside each end of the marker, where the contact
head begins. It extracts l as that body plus 0.16 um, which is the length
of the marker, and the kit's KLayout LVS deck reads the same length. The
drawn body length is therefore the schematic's l. Magic also checks the
0.35 um minimum width of P+ poly.1a on its shorter body, so the shortest
segment is 0.51 um, and the 0.5 um minimum of the kit's device generator
fails its DRC.

Every segment's body starts at the same y. Segment k is joined to segment
k + 1 on li at the top when k is even and at the bottom when k is odd, so
node j of the chain lies at the top for odd j. Where two segments joined at
the top differ in length, the li runs up over the shorter segment and the
gap between them to the head of the longer one. A node named by the caller
carries one mcon at the centre of the gap between its two segments, in the
middle of the head's li. The first and the last node carry theirs half a
pitch outside the chain. The mcons therefore stand at least 0.56 um apart
in x, and a 0.23 um met1 line can rise from each of them past the top of
the chain without meeting another mcon. The primitive draws no met1. An
inner node is left without an mcon and is named after the chain
(``XR_n1``). A length under 0.51 um or off the 0.005 um grid, a node list
that does not hold one net for each segment end, an open end of the chain
and any device other than sky130_fd_pr__res_high_po_0p35 (the made-up nokit
in the tests) are refused with an error that names the parameter and the
rule.

The cell prim_polyres holds a chain of three segments of 5 um, 10 um and
20 um in a p+ ring on VSS. R1 and R2 are pinned on the met1 lines that rise
from the two end nodes. In ``signoff run signoff/primitives.toml``, which
ended in SIGNOFF PASS, it has zero DRC errors in both decks and matches LVS
with three devices of l 5 um, 10 um and 20 um.

The hand value comes from the kit's model of sky130_fd_pr__res_high_po at
tt. Each segment is one head term of 345.83 ohm over (weff + 0.1558 um) in
series with a body of 325 ohm per square over weff by (l + 0.247 um). The
effective width weff is 0.35 um less 0.001 um and less 0.0672 times
(0.69 um - 0.35 um), or 0.3262 um. The body alone carries the temperature
terms (tc1 0.514e-3 and tc2 1.22e-6 per kelvin from 30 C). The resulting
figures at 27 C are listed below.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
   * - head term per segment
     - 717.6 ohm
   * - body per um of l
     - 994.9 ohm
   * - 5 um segment
     - 5938.0 ohm
   * - prim_polyres, hand value
     - 37712.9 ohm
   * - prim_polyres, extracted
     - 37712.9 ohm

The extracted figure is the DC resistance between R1 and R2 of the netlist
written by ``signoff extract signoff/primitives.toml prim_polyres``, from an
ngspice operating point at tt and 27 C with 1 V across the ends
(tests/test_polyres.py). It matches the hand value to 0.1 ohm, and the test
holds it within 2 %. A segment left out or a length doubled would move it by
more than 10 %.
