.. ----------------------------------------------------------------------------
.. ktc.rst   sampled kT/C noise of the pixel
.. ----------------------------------------------------------------------------

=========================
Sampled kT/C noise
=========================

1 Method
========

N2 takes the reset sample when M_S2 opens (5.9 us to 5.95 us) and N1 the
signal sample when M_S1 opens (8.9 us to 8.95 us). Each sample freezes the
thermal noise of the switch network and of the first follower, and the CDS
difference V(N2) - V(N1) carries both. ktc.noise_mv is the rms of that
difference over fixed-seed transients of the real sequence
(benches/pixel_sequence.inc, dark pixel), read at 9.5 us after PC has
fallen and taken against a noise-free twin of the same run. The bench is
benches/ktc.py, a command bench of signoff/pixel.toml, and it works on the
extracted netlist that signoff gives it.

The kit gives a fully-on nfet_g5v0d10v5 negative thermal noise, so .noise
of the real pixel reads low or nan (finding M2 of the design review). The
noise sources are therefore sized on a static case, run in two steps.

#. Static phase. FD and PD are held by ideal sources at the levels that the
   noise-free sequence reaches 10 ns before the sample, PC sits at VPC from
   the bench mirror, and in the signal phase N2 is held behind the open
   M_S2 (benches/ktc_static.inc). Each conducting switch is replaced by a
   resistor of 1/gds at its operating point. SF1, M_PC and the mirror keep
   their models.
#. .noise at the sampled node (N2 in the reset phase, N1 in the signal
   phase) from 1 kHz to 10 GHz, 20 points a decade. The white part is the
   total less every 1/f generator, and each interval is integrated as a
   power law (licop.noise.integrate).
#. trnoise sources. Each switch resistor gets a Norton current of 4kT/R.
   X gets one current that stands for every other white source, the white
   density at the output at 10 kHz less the switch resistors' part, divided
   by the square of the impedance at X (an AC run with 1 A into X). At 10 kHz
   the storage capacitors are open, so that impedance is the whole path.
#. The same static phase is run for 8 us with these sources and compared
   with .noise. trnoise steps every 0.25 ns and interpolates linearly, so
   its density falls as sinc^4 and the .noise spectrum is weighted by that
   shape before it is integrated.

In the sequence, pixel8t gets one source across M_S1, one across M_S2 and
one into X. A switch's source carries 4kT times the switch's own
conductance at the gate-source voltage of the moment, from a DC sweep of
its gate in the static phase, so the noise fades out as the switch opens
on its 50 ns edge. The X source follows the PC line. The sources are
silent outside 5.8 us to 5.96 us and 8.8 us to 8.96 us. Each window opens
100 ns before its edge, which is eight time constants of the slower reset
network by a hand estimate (two 107 kohm switches, 88 kohm at X, 28 fF per
node). A trnoise chain over the whole sequence would cost minutes a run.

2 Tolerance of the static comparison
====================================

A record of length T of noise with one-sided density S holds
N = 2 T (int S df)^2 / int S^2 df independent samples, and the rms of N
independent normal samples has a standard error of 1/sqrt(2 N) of itself.
The bench accepts a trnoise rms within 4 standard errors of .noise. The
record of 8 us holds about 850 to 1500 samples, which allows 7 % to 10 %.
The bench exits non-zero past it, before the sequence is run.

3 Seed
======

ngspice draws trnoise from a pool that it fills from its own process id at
start-up, before .option seed or rndseed is read, so two runs of one deck
differ. Every run that uses trnoise is therefore started as the first
process of a new PID namespace (licop.noise.FIXED_PID, unshare), where the
pool is fixed and .option seed of the signoff header still moves it.
Between the transients of one ngspice session (reset) trnoise draws new
values. tests/test_noise.py checks both on a resistor and capacitor, and
two runs of the bench at tt gave the same figures to the last digit. The
bench needs unshare and the right to make a PID namespace, and it fails
without them.

4 Static comparison
===================

The static phases on the extracted pixel (``signoff sim signoff/pixel.toml
ktc --corner tt``, and ss and ff) gave the figures in the following table.
The .noise figures are the white part over the whole band, and "through
trnoise" is the same spectrum weighted by the trnoise shape.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - M_S1, M_S2 in the reset phase (kohm)
     - 106.9
     - 98.3
     - 125.4
   * - M_S1 in the signal phase (kohm)
     - 84.6
     - 79.1
     - 96.6
   * - N2 .noise, white (mV)
     - 0.393
     - 0.393
     - 0.391
   * - N2 .noise through trnoise (mV)
     - 0.386
     - 0.386
     - 0.386
   * - N2 trnoise (mV)
     - 0.390
     - 0.390
     - 0.389
   * - N2 tolerance (%)
     - 9.1
     - 8.8
     - 9.7
   * - N1 .noise, white (mV)
     - 0.438
     - 0.435
     - 0.438
   * - N1 .noise through trnoise (mV)
     - 0.431
     - 0.428
     - 0.433
   * - N1 trnoise (mV)
     - 0.441
     - 0.438
     - 0.441
   * - N1 tolerance (%)
     - 7.4
     - 7.3
     - 7.6
   * - N2 and N1 flicker over the band (mV)
     - 0.160, 0.174
     - 0.162, 0.174
     - 0.159, 0.173

A resistor onto a plain 26.5 fF capacitor gives sqrt(kT/C) = 0.395 mV at
27 C, and tests/test_noise.py holds ngspice's .noise of that case to 5 %.
N1 reads above it because the followers put more than thermal noise into
X. At tt the current at X is 3.3e-25 A2/Hz, 1.75 times 4kT over the 88 kohm
that X sees.

5 Sampled figure
================

The sequence with 32 noisy transients gave the figures in the following
table, from the same runs as Section 4. The run time is the wall time of
one corner's signoff sim on one ngspice thread, with the three corners run
at once. Run alone, the bench took 86 s at tt.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss
     - ff
   * - noise-free held differential (mV)
     - 135.28
     - 150.69
     - 117.86
   * - N2 sampled, rms (mV)
     - 0.404
     - 0.396
     - 0.401
   * - N1 sampled, rms (mV)
     - 0.383
     - 0.396
     - 0.406
   * - mean change of the differential (mV)
     - 0.058
     - 0.039
     - 0.066
   * - ktc.noise_mv (mV)
     - 0.508
     - 0.499
     - 0.538
   * - row ktc, at most 0.5 mV (stretch)
     - missed
     - met
     - missed
   * - run time (s)
     - 89
     - 94
     - 94

From 32 runs the rms has a standard error of 12.5 % (1/sqrt(64)), about
0.065 mV, so the corners do not differ by more than the method resolves.
The two static samples alone predict 0.588 mV at tt, about 1.3 standard
errors above the sampled figure. The stretch bar of 0.5 mV lies within one
standard error of every corner's figure.

6 What the model leaves out
===========================

The following noise is not in ktc.noise_mv.

* Flicker noise. trnoise is run white, so the 1/f part of SF1, M_PC and the
  mirror (0.16 mV to 0.17 mV at the node over 1 kHz to 10 GHz) is left out.
  CDS takes out the part that changes little over the 3 us between the
  samples, but not the rest.
* FD reset noise. FD is held in the static phases and M_RST carries no
  source. Its kT/C is common to both samples and cancels in the CDS
  difference.
* The band above trnoise. The 0.25 ns step keeps about 98.4 % of the
  white rms at the node (0.386 mV of 0.393 mV for N2 at tt).
* The row read. SF2, M_SEL, the column sink and the photodiode's shot
  noise (the bench pixel is dark) carry no source.
* The conductance of a switch as it opens is taken from one DC sweep at the
  held level of its own phase, and the X source uses one density per phase.
