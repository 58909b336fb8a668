.. ----------------------------------------------------------------------------
.. s2model.rst   M_S2 conduction model datasheet
.. ----------------------------------------------------------------------------

=======================
M_S2 conduction model
=======================

1 Model
=======

When M_S2 conducts, the storage pair is two capacitors joined by the
channel resistance of M_S2, as in Fig. 10 of *Analysis of signal attenuation
in global shutter CMOS image sensor* (Section 3.3). The difference
V_ba = VC2 - VC1 then decays with the time constant of Eq. 12,
tau = R_S2 C1 C2 / (C1 + C2), and the loop current is that of Eq. 16.

Eq. 17 of the study assumes C1 = C2. In the pixel C2 also carries the gate
of SF2 and is about 2.4 fF larger than C1, so licop.s2model charges each
node over its own capacitance:

.. code-block:: text

   VC1(t) = VC1(0) + (VC2(0) - VC1(0)) tau / (R_S2 C1) (1 - exp(-t/tau))
   VC2(t) = VC2(0) - (VC2(0) - VC1(0)) tau / (R_S2 C2) (1 - exp(-t/tau))

These are Eqs. 18 and 19 with the initial values of Eq. 14. Both nodes
settle at the charge-weighted mean (C1 VC1(0) + C2 VC2(0)) / (C1 + C2). The
CDS output is the gain after the storage nodes times VC2(t) - VC1(t), which
decays as exp(-t/tau) for any C1 and C2. Eq. 20 of the study misplaces a
parenthesis and is not used.

The functions of licop.s2model are listed in the following table. They take
numpy arrays that broadcast against each other, and they raise ModelError on
a capacitance or resistance that is not positive, a time before the start,
arrays whose shapes do not match, and a waveform file that is missing or
does not read.

.. list-table::
   :header-rows: 1

   * - function
     - returns
   * - time_constant(c1, c2, resistance)
     - tau in s, Eq. 12
   * - voltages(time, c1, c2, resistance, v1, v2)
     - VC1(t) and VC2(t) in V
   * - current(time, c1, c2, resistance, v1, v2)
     - loop current from C2 into C1 in A, Eq. 16
   * - cds(time, c1, c2, resistance, v1, v2, gain)
     - gain times VC2(t) - VC1(t) in V
   * - deviation_pct(model, simulated, initial)
     - worst deviation in percent of the initial difference
   * - conduction_start(time, gate, high, v1, v2)
     - window in which the gate of M_S2 is high, and the node voltages at
       its start
   * - read_waveforms(path, names)
     - columns of an ngspice wrdata file

2 Comparisons
=============

The model is held to three references, listed in the following table. The
first two are tests in tests/test_s2model.py, run by ``make check``. The
third is the s2_model row, whose figure comes from
``signoff sim signoff/pixel.toml s2model``, the same bench and netlist that
``signoff run signoff/pixel.toml`` judges.

.. list-table::
   :header-rows: 1

   * - reference
     - bound
     - result
   * - ngspice transient of the Fig. 10 circuit (122 kohm, 1.10 V and 1.38 V
       at the start), C1 = C2 = 24.84 fF
     - 0.1 % of the initial difference
     - 0.00004 %
   * - the same at C1 = 20 fF, C2 = 30 fF and at C1 = 30 fF, C2 = 20 fF
     - 0.1 %
     - 0.00004 % in either order
   * - Table III: tau = 1.515 ns
     - within 0.5 %
     - 1.5152 ns (0.02 %)
   * - Fig. 12: CDS output at 8 ns
     - under 1 % of its start
     - 0.51 %
   * - extracted pixel, nine corner points (row s2_model)
     - 5 %
     - 1.35 % to 3.60 %, worst at ff, 85 C

3 Pixel bench
=============

benches/s2model.py runs as a command bench once per corner point. It takes
the models from the header that signoff writes and the extracted pixel from
signoff's netlist, so the figure is always of the layout.

The transient is the pixel's own sequence (benches/pixel_sequence.inc) with a
half-range signal, found as in the redist bench. S2 closes for the
redistribution at 11.5 us and opens at 11.9 us. The deck runs this twice,
once with a 0.1 ns S2 edge and once with the sequence's own 10 ns edge, at a
tmax of 0.2 ns. The 10 ns edge lets M_S2 conduct while its gate is still
rising, so at tt, 27 C only 96 mV of the 280 mV held difference is left when
the model starts, while the 0.1 ns edge leaves 272 mV. The fast edge is
therefore the searching case, and err_pct is the worse of the two.

The inputs of the model come from outside the transient under comparison:

* The model starts at the end of the S2 edge, with the node voltages there as
  VC1(0) and VC2(0). During a 0.1 ns edge the channel charge of M_S2 lifts
  both nodes by 80 mV to 90 mV at tt, 27 C, and the equations have no term
  for it.
* R_S2 is VDS / ID of a lone M_S2 of the schematic's size and diffusions, at
  the corner, with its gate at VDD, its source at the mean of VC1(0) and
  VC2(0), and VDS half the initial difference.
* C1 and C2 are the AC capacitances of N1 and N2 of the extracted pixel at
  1 kHz, each with the other node AC-grounded, at the levels held just
  before S2 closes. The lines are at their reset-read levels (SEL high, RST at
  the 2.1 V clamp, the column on its sink).

The window runs from the end of the rising S2 edge to the last time point
before S2 falls, about 400 ns, and the deviation is taken at every time point
that ngspice wrote in it. The bench exits non-zero, and prints no err_pct,
when a simulation fails, a waveform or measure is missing, or the sequence
check of the redist bench fails.

The figures of every corner point are listed in the following table. They
come from ``signoff sim signoff/pixel.toml s2model --out build/s2all``.

.. list-table::
   :header-rows: 1

   * - corner
     - C1, C2 (fF)
     - start, fast edge (mV)
     - R_S2 (kohm)
     - tau (ns)
     - error, fast edge (%)
     - error, 10 ns edge (%)
   * - tt, -40 C
     - 28.08, 30.52
     - 195.4
     - 56.9
     - 0.83
     - 1.43
     - 0.66
   * - tt, 27 C
     - 28.04, 30.46
     - 272.0
     - 92.0
     - 1.34
     - 1.88
     - 0.53
   * - tt, 85 C
     - 28.01, 30.42
     - 338.7
     - 133.4
     - 1.95
     - 2.48
     - 0.80
   * - ss, -40 C
     - 27.84, 30.35
     - 128.1
     - 56.6
     - 0.82
     - 1.55
     - 1.05
   * - ss, 27 C
     - 27.83, 30.30
     - 202.8
     - 89.9
     - 1.30
     - 1.35
     - 0.35
   * - ss, 85 C
     - 27.82, 30.27
     - 268.3
     - 128.1
     - 1.86
     - 1.72
     - 0.37
   * - ff, -40 C
     - 28.28, 30.68
     - 264.7
     - 59.3
     - 0.87
     - 1.96
     - 0.91
   * - ff, 27 C
     - 28.22, 30.62
     - 343.2
     - 98.2
     - 1.44
     - 2.73
     - 0.80
   * - ff, 85 C
     - 28.18, 30.57
     - 411.3
     - 145.6
     - 2.13
     - 3.60
     - 1.53

The error grows with the start difference, because R_S2 falls as VDS goes to
zero and a single resistance at mid-swing fits the early part of the decay
less well. The model's VC1 lags the simulation in the first 2 ns and its
final level sits about 1 mV below it at tt, 27 C, where the MOS capacitors
are not quite linear over the swing.

The start can also be predicted instead of read. A lone M_S2 with both
terminals at the mean node level draws a charge Q_on as its gate rises in
0.1 ns, and Q_on / (C1 + C2) predicts the lift of both nodes. The bench
prints this cross-check under its own names, and it is not part of the row.
It is listed in the following table from the same run.

.. list-table::
   :header-rows: 1

   * - corner
     - lift, pixel (mV)
     - lift, Q_on / (C1 + C2) (mV)
     - error from the predicted start (%)
   * - tt, -40 C, 27 C, 85 C
     - 87.6, 84.7, 82.3
     - 84.8, 81.4, 78.5
     - 3.53, 3.62, 4.07
   * - ss, -40 C, 27 C, 85 C
     - 92.3, 89.4, 86.9
     - 90.2, 86.8, 83.8
     - 4.09, 3.19, 3.34
   * - ff, -40 C, 27 C, 85 C
     - 83.1, 80.3, 78.0
     - 79.6, 76.2, 73.3
     - 3.92, 4.43, 5.18

The predicted lift is 2 % to 6 % short of the lift in the pixel. The lone
device leaves out the 0.19 fF of wiring between the S2 line and the storage
nodes of the extracted pixel, and the shortfall was not traced further. The
predicted start is therefore a cross-check only, and the row keeps the start
read at the end of the edge.

4 Waveforms
===========

The plot below shows VC1 and VC2 of the extracted pixel at tt, 27 C with the
0.1 ns edge, and the model from the end of the edge. It was drawn by
``python3 doc/plot_s2model.py build/study/s2model`` from the run
``signoff sim signoff/pixel.toml s2model --corner tt --at temp=27 --out
build/study/s2model``.

.. image:: s2model_tt.png
   :alt: VC1 and VC2 of the extracted pixel and of the model at tt, 27 C
