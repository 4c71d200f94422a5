DCO and DAC noise for the model
===============================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the DCO's jitter is an estimate. It is built from the ring's
impulse sensitivity and from device noise at the bias points of one period,
after Hajimiri and Lee, "A General Theory of Phase Noise in Electrical
Oscillators" (IEEE JSSC, 1998), in its sections on the impulse response
model of excess phase, cyclostationary noise sources and the 1/f³ corner.
``benches/model.py`` makes the runs at the band and code that the table
predicts for 1200 MHz, and ``benches/meas/blocks.py`` does the arithmetic.

Impulse sensitivity
-------------------

The DCO runs with its bias, its logic drivers and its real loads, twice in
one deck with a time step of at most a hundredth of the period. The second
run carries 20 charge kicks of 1 fC (triangles 20 ps wide) into ring node
``n1``, one every three periods, with the phase advanced by the golden ratio
at each kick so that the kicks spread over the period. A kick's time shift
is the change in the offset between the two runs' rising edges of ``ck``,
from the last edge before the kick to the third edge after it, and its phase
is taken within the reference run's period. The sensitivity h is that shift
over the charge, in s/C. A positive h delays the edges.

Device noise
------------

Sixteen bias points are taken, equally spaced over the last period before
the first kick. At each one, the three ring nodes and the starve biases
``vbp`` and ``vbn`` are held by voltage sources at their transient values,
and ``.noise`` gives the current into the source on ``n1`` from 1 kHz to
100 MHz. The starve biases are held so that DAC noise is not counted twice.
Each spectrum is fitted with S(f) = W + K/f, by least squares on the
relative error.

The other two stages are taken as equal to the first and uncorrelated with
it. Their loads differ a little (``osc`` also drives ``dco_buf``). The
internal nodes of each stage take their DC values at a held bias point,
not their transient ones.

Jitter and flicker corner
-------------------------

With h and W interpolated linearly over the period, each stage adds a
timing variance of the integral of h² W / 2 over one period T, so that

    period_jitter_s = sqrt(3 * mean(h² W) * T / 2)

The flicker corner is the offset at which the frequency noise from flicker
equals the white part. Flicker reaches the frequency through the mean of
h √K over the period, so

    flicker_corner_hz = mean(h √K)² / mean(h² W)

Below that offset the DCO's phase noise rises at 30 dB a decade.

DAC noise
---------

The DCO with its bias is solved at its operating point at the operating
code, and ``.noise`` gives the spectra of ``vbp``, ``vbn`` and their
difference, from which the cross spectrum follows. Two operating points
32 codes either side give the gain of each bias in volts a code. The noise
is referred to the code as the mean of what the PMOS and the NMOS starve
devices see, fitted with W + K/f like the ring, and multiplied by Kdco²
(the table's secant over 128 codes either side, as calibration takes it).
``dac_freq_noise_hz2_per_hz`` is the white part. The flicker part is written
as ``dac_freq_flicker_hz2`` (the coefficient of 1/f, in Hz²) for the
model's own use.

Every figure here is an estimate from simulated sensitivities and device
noise, from the schematic with junction areas and estimated wire loads.
