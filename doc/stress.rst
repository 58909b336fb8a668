.. ----------------------------------------------------------------------------
.. stress.rst   device stress check of the pump benches
.. ----------------------------------------------------------------------------

===================
Pump device stress
===================

1 Device stress check
=====================

signoff does not judge the voltages across devices, so the pump's device
stress is measured by the project's own check, licop.stress. After each run
of a pump bench, signoff starts the post script benches/pump_stress.py,
which reads the run's netlist and waveforms in $SIGNOFF_DIR and prints
three figures. Every MOS device of the run is taken at every time point of
its transients, and each figure is the worst value over all of them. Once
read, the waveforms are removed, because one point's files run to 200 MB.

1.1 Figures and limits
----------------------

The figures and the limits of the pump's stress rows are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - figure
     - measured
     - limit
   * - stress_gate_v
     - largest magnitude of V(g) - V(s), V(g) - V(d) and V(g) - V(b)
     - 5.5 V
   * - stress_drain_v
     - largest magnitude of V(d) - V(s)
     - 10.5 V
   * - junction_fwd_v
     - largest forward bias of a source or drain junction, V(b) - V(s or d)
       for NMOS and V(s or d) - V(b) for PMOS
     - 0.4 V

The limits are also held in licop.stress.LIMITS, and a figure above its
limit fails. Each figure is followed by a plain line that names the device,
the terminal pair, the nodes and the time of the worst point, for example:

.. code-block:: text

   stress_gate_v = 6.57967
   largest gate voltage 6.5797 V from gate to bulk of xdut.xn1 (xdut.b to 0) at 1050.100 ns

junction_fwd_v is 0 when no junction is forward biased at any point,
because signoff fails a figure that meets a lone maximum only by being
negative. Its line then says that no junction is forward biased and gives
the closest junction with its negative value. Where two points are equal,
the first device of the netlist wins, then the pair in the order g-s, g-d,
g-b (the source junction before the drain), then the earlier time.

The figures are taken between the device's terminals. The kit's BSIM4
models of the g5v0d10v5 devices place a body resistance between the bulk
terminal and each junction, so while a junction conducts, junction_fwd_v
includes the drop across that resistance and reads above the junction's own
voltage.

1.2 Netlist
-----------

The netlist is run.sp and every file that it includes (cells.spice, or the
extracted netlist), with continuation lines, comments, parameters and
.global read. Project subcircuits are flattened to the node names that
ngspice gives its vectors (xdut.xstage1.b, top-level nodes plain, 0 and gnd
as ground). Every kit subcircuit instance named sky130_fd_pr__nfet_* or
sky130_fd_pr__pfet_*, or the same with esd\_, rf\_ or special\_ before nfet or
pfet, is a device, with its terminals in the order d g s b. The limits
belong to the g5v0d10v5 devices, so a run that holds devices of another
rating is judged against the same limits.
Other kit devices (MIM capacitors, resistors), R, C, L and D elements and
sources are passed over. Included files under a libs.tech or libs.ref
folder are the kit's models and are not read.

1.3 Raw file
------------

The deck writes every node voltage of its transient to stress.raw in
ngspice's binary or ASCII raw format, with the following lines in .control
right after the tran.

.. code-block:: text

   tran 0.1n 2u 0 0.1n
   set filetype=binary
   write stress.raw

The file must hold one real-valued transient plot whose first vector is
time, with the declared numbers of variables and points. A binary file must
hold exactly that many little-endian doubles after its Binary: line, and an
ASCII file must end in a newline. The pump bench writes binary files,
because the ASCII ones of an extracted pump ran to 300 MB for one transient
and took longer to read than to simulate. tests/test_stress.py reads one
ngspice run written in both formats and compares them. write takes the current plot, so it must follow the transient
whose stress is judged, and a deck that runs several transients judges only
the one that it writes. A .save or save line that leaves out a device's
node makes the check fail, so a pump bench must keep every node. Node vectors
may be named v(node) or node, and current and measure vectors are passed
over.

1.4 Failures
------------

A run that cannot be measured gives no figures. licop.stress raises
StressError, and the post script prints the reason and exits with status 1.
This happens for the following:

* run.sp, an included file or stress.raw is missing.
* A line of the deck or of an instantiated subcircuit is not read, such as
  an M, N, Q, J or T element, .if, a nested .subckt, an unknown dot command
  or an instance line whose nodes cannot be told from its parameters.
* An instance names an unknown subcircuit, gives the wrong number of nodes,
  or instantiates itself, or a MOS device has other than four terminals.
* The run holds no MOS device.
* The raw file is binary, complex, not a transient, garbled or truncated,
  holds a value that is not finite or a node twice, or its time steps back.
* The raw file lacks a node of a device.

1.5 Comparison
--------------

An unregulated cross-coupled voltage doubler is run through ngspice at tt,
27 C in tests/test_stress.py (`build/venv/bin/python -m pytest
tests/test_stress.py -k doubler`). Two 10 pF flying capacitors are charged
from VDD = 3.3 V by cross-coupled nfet_g5v0d10v5 devices (W = 10 um,
L = 0.5 um, bulk on 0 V), and two pfet_g5v0d10v5 devices with their n-well
on the output pass the inner nodes to 50 pF and 10 Mohm. The bottom plates
are driven by complementary 0 V to 3.3 V clocks at 10 MHz with 0.1 ns edges,
and the run starts from rest.

The results are given in the following table. The hand calculation takes
the inner node charged to VDD and lifted by 3.3 V x Cf / (Cf + Cp), where
Cp is about 37 fF of gates and junctions on the node, so the peak is
6.600 V less 12 mV.

.. list-table::
   :header-rows: 1

   * - figure
     - licop.stress
     - ngspice vectors
     - hand calculation
   * - stress_gate_v
     - 6.5797 V, gate to bulk of xdut.xn1
     - 6.5797 V
     - 6.588 V
   * - stress_drain_v
     - 6.0612 V at 0.1 ns
     - 6.0612 V
     -
   * - junction_fwd_v
     - 3.3969 V at 0.1 ns
     - 3.3969 V
     -

The ngspice column is the largest of vecmax over every terminal pair,
computed by ngspice in the same run from a connection table written out in
the test. The drain and junction figures come from the first clock edge,
when the output is still at 0 V and the clock lifts an inner node over the
output PMOS n-well. This start-up stress is the reason that the enable
transient is a stress case of its own.
