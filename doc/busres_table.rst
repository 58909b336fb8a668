.. ----------------------------------------------------------------------------
.. busres_table.rst   supply strap and pad route resistance
.. ----------------------------------------------------------------------------

1 Bus resistance
================

Each supply rail of the column is a chain of met1 strap segments, one per
row, and reaches its pad over a route of 1800 um by 4.12 um, the geometry of
Eq. (5) in Section 3.2 of *Analysis of signal attenuation in global shutter
CMOS image sensor* (the attenuation study), drawn here on met1. A segment is
drawn at the row pitch of 14.47 um with a 0.5 um unmarked pad at each end.
Its 13.47 um body carries the met1 resistor marker, so it is extracted and
simulated as sky130_fd_pr__res_generic_m1.

R_par of a segment (Eq. (4)) and R_gnd of the route (Eq. (5)) are computed
by licop.busres as R = Rs L / W over the marked body and the whole route.
Rs is read from the resist lines of the kit's Magic technology file, in the
first extract style and its default variant, which is the one that Magic
loads. There met1 is 125 milliohms per square, where Table I of the study
gives 0.1 ohm per square. A missing or garbled technology file, a missing
resist line and an unknown layer stop the command with an error, and no
figure is printed.

The figures for a 4 um strap are given in the following table. Every figure
was printed by ``python -m licop.busres --width 4 --magic`` (sky130A,
Magic 8.3.629). The study rows round to the study's own 0.46 ohm and
43.69 ohm.

.. list-table::
   :header-rows: 1

   * - figure
     - source
     - Rs (ohm/sq)
     - L (um)
     - W (um)
     - R (ohm)
   * - R_par, strap segment
     - study, Eq. (4)
     - 0.100
     - 5.5
     - 1.2
     - 0.458
   * - R_gnd, pad route
     - study, Eq. (5)
     - 0.100
     - 1800
     - 4.12
     - 43.689
   * - R_par, strap segment
     - kit, Eq. (4)
     - 0.125
     - 13.47 (marked body)
     - 4
     - 0.421
   * - R_gnd, pad route
     - kit, Eq. (5)
     - 0.125
     - 1800
     - 4.12
     - 54.612
   * - R_par, strap segment
     - Magic extresist
     - from the kit
     - 14.47 (drawn)
     - 4
     - 0.437

1.1 Magic extraction
--------------------

The Magic figure is measured on the drawn metal. The segment's met1 and end
pins are drawn without the resistor marker, read with the kit's magicrc and
passed through extresist, and the resistance between the two pins is taken
from the netlist of ext2spice. The marked segment would be extracted as a
res_generic_m1 device with only its w and l, which leaves the resistance to
the model. Magic places each port at the lower-left corner of its pin, so
it measures the body and one end pad (13.97 um) and reads 3.8 % above the
kit's Eq. (4) figure. tests/test_busres.py requires the two to agree within
10 %.

Magic 8.3.629 crashes in extresist on the second name of two shorted ports,
which it keeps with no location. licop.busres therefore has extresist skip
every second name given on an equiv line of the .ext file.
