.. ----------------------------------------------------------------------------
.. noise_budget.rst   failures met while the noise budget was built
.. ----------------------------------------------------------------------------

=====================
Noise budget failures
=====================

The noise budget runs two short decks of the sampler pair (benches/model/
noise_sampler.sp) and eight of the two sampling edges (benches/model/
noise_edge.sp) at each corner, then the numpy budget (model/noise.py). The failures below were met
in hand runs on branch budget with the parameter files, corner headers and cells
of the model bench of CI run 8, before commit f6273bb.

1. Slew by derivative
=====================

The first edge run measured each stage's slew with ``meas tran ... deriv ...
when``, which ngspice-45 rejects in a control block ("function 'deriv' currently
not supported"). The slew is now taken between the 40 and 60% crossings of the
stage's output.

2. Noise plot names
===================

``setplot noise1`` found no plot after two DC sweeps and an operating point,
because ngspice numbers its plots across analyses (dc1, dc2, op2, noise2,
noise3 in that deck). The spectra are now written with ``setplot previous``
right after the noise analysis, whose summary plot is the current one.

3. Sense of a swept stage
=========================

The DC search for the xb stage's switching point failed with "out of
interval", because it looked for a rising xb while the forced input x rose and
xb fell. The transient's edge sense does not hold for a DC sweep of the stage's
own input, so the search takes the first crossing in either direction.

4. Search level lost after the operating point
==============================================

The level found by ``meas dc`` was a vector of the sweep's plot, so the
operating point that followed started a new plot and the echo of the level
failed. The level is now kept in a control variable.

5. Reference edge overstated by the DC gain
===========================================

With each stage's output noise at its switching point divided by the output
slew, the reference buffer edge came to -102 dBc/Hz at 10 kHz and 0.069 ps at
tt, more than pump A at every offset below 1 MHz (hand run of the first form of
the edge part, not committed). Held at its switching point, a stage amplifies
its slow noise by its full DC gain, which an edge of 12 to 20 ps never sees.
The stage's gain is now capped at its ratio of output to input slew, so slow
noise is taken as threshold noise over the input slew. The same runs give
-128.5 dBc/Hz at 10 kHz and 0.014 ps at tt.

6. A factor of 2 passed the first tests
=======================================

The first known-floor and known-tone tests passed with the jitter's power
doubled, because ``pytest.approx`` adds an absolute tolerance of 1e-12 and the
figures are near 1e-14 s. Every comparison in the noise tests now sets ``abs=0``.
With that, doubled power, a halved band, a halved sampled density, swapped
\|H\|² and \|1 - H\|², a missing image in the fold, 2kTR for 4kTR, the reference
floor without its factor of 2 and a sign error in R3's transfer each fail at
least two tests (hand mutations of model/noise.py, reverted).
