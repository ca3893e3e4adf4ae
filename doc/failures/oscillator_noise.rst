.. ----------------------------------------------------------------------------
.. oscillator_noise.rst   phase noise of the free-running oscillator
.. ----------------------------------------------------------------------------

==============================
Oscillator phase noise
==============================

1. Method
=========

The model bench gives the phase noise of the free-running oscillator at the 8 GHz point of
each corner (the band and vctrl that its curve fit finds), in the vco bench's own deck, so the
tank is loaded by sspd, cml_buffer and cml_div16 exactly as there. ngspice has no periodic
noise analysis and its devices are silent in transient, so the result is an estimate from a
simulated sensitivity and simulated device noise, after Hajimiri and Lee, "A General Theory
of Phase Noise in Electrical Oscillators" (IEEE Journal of Solid-State Circuits, 1998).
A noiseless transient gives sensitivities only, and never a jitter.

The impulse sensitivity function (ISF) comes from one transient. It starts from the settled
run of the curve fit nearest the point, runs 32 tank cycles, and then takes 24 differential
kicks (a PWL current from tankn into tankp, 1 ps edges and 2 ps flat) spaced 12 cycles plus
1/24 of a cycle apart, so their phases spread over the cycle. Each kick carries 1% of the
tank's charge swing, q_max = C_tank times the differential peak voltage, with C_tank from the
coil's 0.55 nH at 8 GHz. The kicks alternate in sign. The solver keeps the vco bench's
2.5 ps trapezoidal step, because the step is part of the oscillator's fit, and the kick's
breakpoints add shorter steps around each kick. A line is fitted to the five rising crossings
before each kick and another to five crossings that start five cycles after it, and the phase
step is their difference at the kick. A six-harmonic Fourier series of the steps per unit
charge is the ISF.

The device noise comes from ngspice .noise at 32 instants of the last whole cycle before the
first kick. At each instant the tank nodes are held by sources at their transient values, and
the output is half the difference of the two sources' currents, the differential current that
a source from tankn to tankp would inject. The bases, the tail, the bias node and the pair's
thermal nodes are held at their transient values through 1 kH, so they are set at DC and free
at every noise frequency. vctrl comes straight from a source, because its noise belongs to the
loop filter's part of the budget. Each .noise sweeps 8 kHz to 8 GHz at four points a decade
and lists every generator. The KLU solver is left off, because it breaks .noise.

The phase noise has two parts, both single-sided in rad²/Hz.

* White. Every generator but the flicker ones, taken at the carrier, gives a density at each
  instant. S_phi = mean(Gamma² i²) / (q_max² (2 pi f)²), with the instants interpolated
  linearly onto a grid 16 times finer.
* Flicker. Each flicker generator is taken at the offset itself, with its sign over the cycle.
  A tail or bias source feeds the side whose base is higher, so its sign changes where the bases
  cross. The pair switches within a fraction of an instant, so that sign is read from the
  transient at every point of the fine grid, and only the size comes from the instants. A
  junction of the pair feeds its own collector with one sign. S_phi is the sum over sources of
  mean(Gamma i)² / (q_max² (2 pi f)²). A source with neither pattern (loads, sspd, bank) takes
  the ISF's sign, which bounds it from above.

The bench writes the table ``oscillator_noise.csv`` into its folder, with the offset in Hz,
the total, white and flicker S_phi, and the white S_phi of each group, at 81 offsets from
10 kHz to 100 MHz. It prints the figures below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - osc_pn_1mhz_dbc, osc_pn_10mhz_dbc
     - L(f) = S_phi / 2 at 1 and 10 MHz, in dBc/Hz
   * - osc_isf_rms, osc_isf_dc
     - rms and mean of the ISF, normalised to q_max
   * - osc_flicker_corner_khz
     - offset where the flicker part falls to the white part
   * - osc_noise_minutes
     - processor minutes of the kick transient and the .noise deck

2. Results
==========

The table below gives the figures of ``signoff sim signoff/munsspll.toml model --corner C``.
Every figure comes from the schematic oscillator with Magic's extraction of sspd, at the
8 GHz point of the model bench's own fit (band 9 and 0.5851 V at tt, band 12 and 0.7559 V at
slow, band 5 and 0.6343 V at fast), and every other figure that the bench printed equals CI
run 8's. The kick transient starts from the curve's settled run at 0.6 V. The tt run is on
commit cffdb6f. The slow and fast runs are on commit 847383a, which took the tail's sign at
the instants alone (case N-8), and the fast run's output was read again by the code of
commit cffdb6f, as the last row gives.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Frequency, differential peak
     - 7.999 GHz, 0.860 V
     - 7.999 GHz, 0.747 V
     - 8.000 GHz, 1.052 V
   * - ISF rms, mean
     - 0.705, -0.0002
     - 0.709, 0.0033
     - 0.741, 0.0164
   * - L(1 MHz)
     - -113.0 dBc/Hz
     - -102.1 dBc/Hz
     - -97.3 dBc/Hz
   * - L(1 MHz): white and flicker parts, from the table
     - -113.5, -122.5 dBc/Hz
     - -110.1, -102.9 dBc/Hz
     - -116.6, -97.4 dBc/Hz
   * - L(10 MHz)
     - -133.5 dBc/Hz
     - -128.8 dBc/Hz
     - -128.3 dBc/Hz
   * - Flicker corner
     - 127 kHz
     - 4.62 MHz
     - 26.6 MHz
   * - Processor minutes, kick transient and .noise
     - 2.89
     - 3.09
     - 4.51
   * - Processor minutes, whole model bench (CI run 8 without the noise)
     - 20.4 (18.2)
     - 22.0 (19.6)
     - 23.1 (18.8)
   * - Fast output read by commit cffdb6f: L(1 MHz), white, flicker, corner
     -
     -
     - -97.9, -116.6, -98.0 dBc/Hz, 25.1 MHz

The hand runs below were made on branch oscnoise before the bench took the noise in. They used
the decks and headers of CI run 8, started the kick transient from a settled run at the point
itself, and ran the decks of commit 3898fc2, whose .noise deck also held AC runs for the signs
(case N-7). Their figures were read again from the same output by the code of commit cffdb6f.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, hand run
     - tt
     - slow
   * - ISF rms, mean
     - 0.712, 0.0014
     - 0.717, -0.0031
   * - L(1 MHz): total, white, flicker
     - -112.8, -113.5, -121.1 dBc/Hz
     - -102.2, -110.1, -103.0 dBc/Hz
   * - L(10 MHz)
     - -133.4 dBc/Hz
     - -128.8 dBc/Hz
   * - Flicker corner
     - 174 kHz
     - 4.55 MHz
   * - Processor minutes, with the AC runs
     - 4.05
     - 4.63

The white part at tt and 1 MHz splits as follows in the hand run (dBc/Hz): tail and bias
-118.9, pair -118.7, coil -120.5, base bias -122.5, varactor -126.0, band bank -129.9, sspd
-132.8, CML loads -141.3. The flicker part comes almost all from the tail current, that is
the bias cell's and the mirror's flicker multiplied by the mirror's 120, with the pair's base
flicker next. The sources with no sign pattern give -156.5 dBc/Hz at 1 MHz at tt. At slow the
tail flicker sets L(1 MHz) and the pair's white noise rises by 5 dB, and at fast the tail
flicker lies 18 dB above the white part at 1 MHz. The ISF's series with 4, 6 and 8 harmonics
gives L(1 MHz) of -113.0, -112.8 and -112.7 dBc/Hz and flicker corners of 112, 174 and
195 kHz in the tt hand run.

The tail's flicker reaches the phase because the bases cross about 6 degrees before the tank
does (6.3 degrees at tt, 5.8 at slow), so the tail's differential share is not in quadrature
with the ISF. The figure rests on where the share changes sign, and moved by 4 dB at tt
between reading that sign at the instants and on the fine grid, so the flicker part is the
least certain part of the estimate. A filter on the mirror's gate (ib_vco) would cut it, and
the cells were not changed here.

Kicks of 1% and 2% (24 alternating kicks each, hand runs at tt on commit 0ff3e82's settings)
gave ISF series that agree within 0.021 at every phase, with rms 0.712 and 0.714 and mean
0.0014 and -0.0006, so 1% is linear. Each kick transient took 2.4 processor minutes.

3. Failures met and mended
==========================

.. list-table::
   :header-rows: 1
   :widths: 5 35 30 30

   * - Case
     - Failure
     - Cause
     - Fix
   * - N-1
     - The first whole run spent over 10 minutes reading the 32 noise files of 6 MB.
     - The raw-file reader counted repeated names by a scan over all earlier names.
     - It counts them in a dictionary, and a file reads in 0.5 s.
   * - N-2
     - The check that the generators sum to the total never fired.
     - numpy's isclose has an absolute tolerance of 1e-8, far above densities of 1e-24 A²/Hz.
     - The check is relative alone, and a test doubles the total.
   * - N-3
     - A kick at 5.40 rad read -143 fs at once and -74 fs 30 cycles later at tt.
     - The kick moves vctrl (1 kOhm and 1.2 pF in the bench) and the bias node, whose slow
       return shifts the frequency, and one line with a step took in that drift.
     - A line on each side, the later one five cycles after the kick, compared at the kick.
   * - N-4
     - The ISF's mean read 0.043 with kicks of 1% and 0.022 with 2% at tt.
     - Every kick carries the same phase error of about 4e-4 rad, from the solver's shorter
       steps at the kick and the drift of the start.
     - The kicks alternate in sign, which puts that error on the 12th harmonic, above those
       fitted. The mean then read 0.0014.
   * - N-5
     - The first kick, at 4.62 rad, read 0.16 with 1% and 0.07 with 2%, where the series
       of the final run at tt gives 0.04.
     - After 16 cycles from the settled neighbour's start the period still moved by 2 fs a
       cycle.
     - 32 cycles before the first kick.
   * - N-6
     - 16 frozen instants gave a flicker corner of 6.2 MHz at tt.
     - The tail's share changes sign within a sample step, so the mean of Gamma times the
       share rested on which instants fell on either side.
     - 32 instants, linear between them on a grid 16 times finer. The same run then gave
       0.6 MHz with the signs of case N-7 and 425 kHz with those of section 1.
   * - N-7
     - Signs from AC injections (a current into the tail node, and base to tail for each
       junction, at 100 kHz) broke the circuit's half-wave symmetry. At slow the tail's
       transfer read -0.198 and -0.377 at instants half a cycle apart, where the .noise
       magnitudes of the mirror's flicker agreed within 0.5%.
     - Not traced. The quadrature pairing of two injections in one AC run was wrong where
       the pair's thermal pole makes the transfers complex, and separate runs still broke
       the symmetry.
     - The sign comes from where the bases cross, and the deck runs no AC analysis.
   * - N-8
     - With the tail's sign taken at the 32 instants, the zero of its share fell midway
       between the two instants around the bases' crossing, 1.5 degrees from the crossing
       itself at fast.
     - The pair switches within a fraction of an instant, so the linear interpolation
       between instants of opposite sign placed the zero by the sizes on either side.
     - The sign is read from the transient at every point of the fine grid. L(1 MHz) of the tt
       hand run moved from -111.9 to -112.8 dBc/Hz, and its flicker corner from 425 to
       174 kHz.

4. Limits of the estimate
=========================

The white part takes each instant's density at the carrier for every harmonic of the ISF, so
the tail's noise near twice the carrier is read at the carrier. The frozen instants hold the
tank and the fast nodes, so a source's transfer has no memory of the cycle. Self-heating is
not settled in any oscillator run (the thermal node of Q1 rose from 3.2 to 4.2 K over 4 ns of
a kick run at tt), so the frequency drifts by about 0.3 fs of period a cycle, which the two
lines of each kick take out. The kick transient reads the ISF five cycles after each kick, so
slower returns of amplitude to frequency (vctrl, the bias node) are left out. Each instant's
noise plot is kept as an ASCII raw file of about 6 MB in the bench's folder, about 200 MB a
corner.
