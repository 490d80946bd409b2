Lane model
==========

The Python model in ``wolim/model/`` predicts the lane's eye, budgets and CDR behaviour at one corner
from a parameter set that the block simulations of that corner produce (``wolim.blocks.measure``).
Every figure it gives is an estimate, and the model bench prints the assumptions with the figures.
It also produces slicer decisions word by word for the logic bench.

Signal chain
------------

The far end sends bits b\ :sub:`k` = ±1 of amplitude A = 200 mV (400 mVppd into a matched load) at
``lane.LEAD_IN`` + k UI. The voltage at the LA input is the sum of pulse responses

.. math::

   v(t) = A \sum_k b_k\, p(t - t_k), \qquad
   P(f) = S_{21}(f)\big|_{C=0} \cdot H_{pads}(f) \cdot H_{ctle,c}(f)

where p is the inverse transform of P applied to one trapezoid bit with 80 ps edges. The channel's
S21 is taken without its 100 nF coupling capacitors. The pads were measured with them, but only from
1 MHz up, and below the lowest measured point we hold its magnitude with zero phase. The chain
therefore passes DC, and the coupling appears only in the baseline-wander term below. Measured
transfers are interpolated in log magnitude and in phase against frequency, so a pure delay stays
exact. Above 20 GHz they fall as 1/f, which changes nothing because the channel loses more than
100 dB there.

The LA is a Wiener model: its small-signal transfer normalised to unit DC gain, then the measured
limiting curve of its feedback code. The model's LA-output waveform uses the lane deck's PRBS7, seed and
timing, and is measured with ``measure.eye_opening`` over the same window as the transistor lane, so
the two eye heights compare directly. A limiting LA is slower than its small-signal phase, by 17 to
32 ps on the schematic, and a static curve cannot add that delay. When the parameters carry
``la_limit_delay_ps`` (one value per fb code), it is added to the normalised transfer as a pure delay.

Noise
-----

The 2 mV rms input noise is white and differential at the pins, flat from 0 to 10 GHz, so its
density is N\ :sub:`0` = (2 mV)\ :sup:`2` / 10 GHz. For CTLE code c it is referred back to the pins by
the DC gain,

.. math::

   \sigma_c = \frac{\sqrt{N_0 \int_0^{10\,GHz} |H_{ctle,c}(f)|^2\, df}}{|H_{ctle,c}(0)|}

which is the figure of the voltage budget. The statistical eye and the word source use the same
integral through the CTLE and the LA's normalised linear part, which is what the slicer sees.

Eyes
----

Peak distortion runs on the cursors h\ :sub:`m` = A p(t\ :sub:`s` + m UI) of the uncoupled pulse:

.. math::

   E(t_s) = 2\Big(h_0 - \sum_{m \ne 0} |h_m|\Big)

over 16 pre-cursors and 256 post-cursors, at 128 phases across the UI. The bench prints how far the
height moves when the span grows to 512 UI, as a share of the main cursor. The baseline wander is the
coupling high-pass acting on the pattern's running disparity. With τ = 100 nF × (100 Ω + the lines'
DC resistance) ≈ 11.5 µs, the droop in the middle of bit k is A G\ :sub:`0` times the first-order
low-pass of the ±1 bits, and the largest over the lane's PRBS7 run comes off each side of the eye.
The inner eye is E − 2w. A closed eye gives a negative height, never an exception.

The statistical eye gives the BER of one slicer at each phase for random data. The 20 largest
other cursors are summed over every bit pattern, and the remaining ones, the wander and half the
slicer sensitivity come off the main cursor as worst cases. With offset V\ :sub:`os` and noise σ,

.. math::

   BER(t_s) = \tfrac12\, \mathrm{E}_{ISI}\Big[Q\Big(\frac{h_0 + I + V_{os}}{\sigma}\Big)
            + Q\Big(\frac{h_0 + I - V_{os}}{\sigma}\Big)\Big]

and clock jitter is folded in as a Gaussian average over phase.

Budgets
-------

The voltage budget sits on the linear eye at the LA input referred to the pins. The eye needs

.. math::

   2 \cdot 7.03\, \sigma_c + 2 V_{os} + \frac{V_{sens}}{|H_{ctle,c}(0)|\,|H_{la,fb}(0)|}

and Q = E / (2σ\ :sub:`c`), so a 40 mV eye with 2 mV of noise has Q = 10. The model holds no mismatch,
so V\ :sub:`os` is taken as 5 mV, the specification's limit on the trimmed offset.

The timing budget starts from the eye width of the model's LA output and subtracts the terms below.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Term
     - Value
   * - random jitter
     - 2 × 7.03 × 3 ps rms
   * - CDR peak phase error
     - from the loop simulation
   * - PI largest step
     - from pi_delay_ps, the wrap included
   * - duty-cycle error, skew, aperture
     - pi_duty_error_ps, pi_skew_ps, slicer_aperture_ps

CDR
---

``cdr.Loop`` is the RTL's loop in integer arithmetic: a 15-bit phase with 10 fraction bits, a
frequency register in 2\ :sup:`-16` code per update that saturates at ±(2\ :sup:`19` − 1), a phase
step of vote × (kp << 2) + (freq >>> 6) using the frequency before this update's vote, and code =
((phase + 512) >> 10) mod 32. The defaults are kp = 32 and ki = 2.

The simulation runs the loop on the word source. The votes of an update act on the PI a total loop
delay after the update's last data sample. That delay is 2 × 8 ns, plus 2.76 ns from clk_word at the
logic's port to its latest interpolator pin (te[2] in the routed logic at the slow Liberty corner with
5 % derate, flow bench), plus the measured time from a PI code step at the pins to the first dout
change (``loop_delay_ns``). We add the slow corner's 2.76 ns at every corner. Because the delay is
applied to each bit's sampling instant, a fraction of an update is kept, and the 8 ns spread of the
vote window comes on top. The frequency register starts at the value that cancels the frequency offset, as it stands after
acquisition. The run has 1000 updates to settle and 4000 that are recorded (64000 bits, seed 1).

Every CDR figure is taken at the codes that the logic's bring-up finds on the model of the same
corner, exactly as the lane bench finds them (``wolim.bring_up``): the RTL sequencer runs in Icarus on
the word source at 0 ppm with no SJ, and the data PI code is handed over from the mean of its phase
accumulator. The loop simulation uses the CTLE, feedback and offset codes of that bring-up, so the
trimmed offset is part of every decision. The model bench prints the codes as ``ctle_code``,
``fb_code``, ``os_code`` and ``pi_code``, the names that the lane bench uses. A bring-up that hands
over no codes (it does not reach ready, gives a code out of range or its phase drifts) leaves a lane
that carries no data. The bench then prints a log10 BER of 0 for ``cdr_log10_ber`` and
``jtol_log10_ber``, so both rows fail with a value, and a bring-up that leaves no result at all
stops the bench.

``cdr_log10_ber`` averages the statistical eye with 3 ps rms RJ over the phase error of the data
sampling instants of the recorded bits, under 0.4 UIpp of 1 MHz SJ, 200 ppm and 2 mV of noise, with
the tails of that phase error fitted as the next section describes. The bench also prints
``cdr_histogram_log10_ber``, the plain average over the instants, which release v1.1.1 used. The peak phase
error is the largest distance of a sampling instant from their mean, random jitter excluded, and
includes the PI's own steps. ``jtol_1mhz_uipp`` is the largest 1 MHz SJ for which the estimate stays
at 1e-12 or below, found by seven bisection steps between 0 and 2 UIpp on runs of 2000 recorded
updates.

Fitted tails of the phase error
-------------------------------

The eye's BER falls by several decades for every few picoseconds towards its centre, so a plain
average over the sampling instants rests on the handful that strayed farthest, and a longer run
that strays farther moves it by many decades. On the v1.1 parameter sets at ff_cold with 0.4 UIpp,
four times the bits moved the worst figure of the jitter tolerance row at 2 MHz from -21.91 to
-17.09. We therefore extrapolate the tails of the phase error.

The phase error e of each instant is its distance from the circular mean of all of them. The
instants below the 0.05 quantile of e form the early tail and those above the 0.95 quantile the
late tail. Each tail is drawn on the Q scale, its sorted errors against the normal quantile of
their rank, Φ\ :sup:`-1`\ ((i + ½) / N), and a straight line fitted there by least squares gives
that tail a Gaussian of its own mean and sigma. The estimate is then

.. math::

   BER = \frac1N \sum_{body} BER_{eye}(e_i)
       + \sum_{tails} \frac{0.05}{P_g(beyond)} \int_{beyond} g(e)\, BER_{eye}(e)\, de

where the body holds the instants between the two quantiles, g is the tail's fitted Gaussian and
P\ :sub:`g` its probability beyond the tail's start, so that each tail carries exactly the share of
instants it stands for. The integral runs out to half a UI from the mean, and the Gaussian's
probability beyond that is taken at the eye's edge. A tail whose instants all sit at one phase
(a locked loop with no jitter on one code) is kept as its instants.

The assumption is that the loop strays beyond its 5 % excursions as a Gaussian of the same slope
on the Q scale would. The runs we looked at bend the other way. Their deepest points lie inside the
fitted line, because the sinusoid's swing is bounded and the dither's steps are few, so the fit
overstates the far tail and the estimate errs on the pessimistic side, by tens of decades at 1 MHz
where the eye is wide. A quantile of 0.02 would follow the deep tail more closely, but with 32000
bits its fit rests on about 40 updates a side, and doubling the bits moved it by up to 3.2 decades
(ff_cold, 3 MHz, seed 1) against 1.1 at 0.05 on the same runs.

Long runs bound the error. Single points of the row run for 512000 recorded updates (8.2 million
bits) and fitted beyond the 0.001 quantile gave estimates 5 to 17 decades under the 0.05 fit of the
same runs: -24.37 against -13.72 at tt (2 MHz), -29.04 against -12.46 at ss_hot (3 MHz) and -19.5 to
-20.4 against -13.0 at ff_cold (3 MHz, seeds 1 to 4). Those deep fits settled only after about
128000 updates, because the far tail holds rare excursions that shorter runs miss, so they would
cost about 700 CPU-s a point. A fit beyond the 0.01 quantile on 16000 updates failed the convergence
check at ff_cold (1.37 decades). The row and ``make jtol`` therefore keep the 0.05 quantile, and their
figures are pessimistic bounds (note on the convergence of the CDR's BER estimate).

Far under the target the estimate is the fitted Gaussian taken many sigmas out, and a few percent
on the fitted sigma moves it by several decades. At 1 MHz, where the loop follows the jitter, the
estimate at ff_cold lay between -21 and -29 and moved by up to 6.8 decades from 32000 to 64000
bits and by up to 2.0 from 128000 to 256000. The convergence check therefore counts an estimate
under -16, four decades under the target, at -16.

These ff_cold figures come from scratch runs of ``cdr.simulate`` and ``cdr.fitted_log10_ber`` at
commit f75b872 on the committed parameter set at its bring-up codes (CTLE 6, fb 0, os 31), 0.4 UIpp
of SJ at the row's seven frequencies, seeds 1 to 4, each run cut at 2000, 4000 and 8000 recorded
updates (and 1000 and 16000 at 1 MHz).

Jitter tolerance
----------------

A bang-bang loop with a long delay overshoots. Each vote moves the phase by kp × 4 / 1024 codes,
and the votes that would stop it arrive a loop delay later, so the loop dithers around the eye
centre with a period of a few loop delays. Sinusoidal jitter near that period adds to the dither,
and the tolerance dips between about 3 and 50 MHz, well below its 1 MHz value. Above about 20 MHz
the loop no longer follows the jitter at all, and the whole amplitude appears as phase error on top
of the dither. The loop peaking note has the runs that led to the present gains.

``jtol.row`` gives the project row ``jtol_ber``. It runs the CDR estimate with 0.4 UIpp of SJ at 1,
2, 3, 5, 10, 20 and 50 MHz on seeds 1 to 4, each run with 1000 updates to settle and 8000 recorded
(128000 bits), and the model bench prints the worst log10 BER of the 28 runs as ``jtol_log10_ber``,
with the worst seed's figure at each frequency. Each run then goes on to 16000 recorded updates, and
its first half is the run itself, because the word source draws its random numbers in order. The
bench prints the worst estimate at 256000 bits as ``jtol_log10_ber_2x`` and the largest move of a
point between the two as ``jtol_convergence_decades``, which the row ``jtol_convergence`` holds to
one decade.

Shorter runs did not settle. With 2000 recorded updates a run moved by up to 1.1 decades at
ff_cold (2 MHz, seed 3, scratch runs below). With 4000 the model bench at ss_hot
(``signoff sim signoff/wolim.toml model --corner ss_hot`` at commit f75b872) printed
``jtol_convergence_decades = 2.83``. Its worst point, 3 MHz on seed 2, read -14.35, -14.81, -11.98,
-12.14 and -12.28 at 2000, 4000, 8000, 16000 and 32000 recorded updates (a scratch run on that
bench's parameter set), so one excursion in the third quarter of the longer run set its tail.

``make jtol`` sweeps the tolerance from 100 kHz to 50 MHz at 12 frequencies on the three parameter
sets of ``tests/cases``, at the codes of the bring-up on each set, on seeds 1 to 4, with two
processes (``--processes N`` changes that). At each point the largest amplitude at an estimated
1e-12 is found by doubling from 1 UIpp while it passes, then by seven bisection steps, with 8000
recorded updates, as the row, or 16 SJ periods where those are longer (``--updates N`` changes the
8000, ``make jtol JTOL_OPTIONS="--updates N"`` from make). The curve takes the worst seed. At that
seed's tolerance the run is repeated with twice the updates, and the table gives both estimates
(``log10_ber`` and ``log10_ber_2x``). The command writes ``doc/jtol.txt``, draws ``doc/jtol.png``
and prints ``convergence_decades``, the largest move, counted as for the row. It exits with an error,
after writing both files, when that move exceeds one decade. ``tail_samples`` still counts the
instants that carry 90 % of the plain histogram's average, to show how little of the histogram the
old estimate rested on.

Shorter sweeps failed their own check. With 2000 recorded updates or two SJ periods a run (commit
5435c82) tt at 0.5 MHz moved from -13.30 to -10.43, where 2000 updates hold only eight SJ periods,
and with 2000 updates or 16 periods (commit f75b872) ss_hot at 0.5 MHz moved from -12.00 to -13.51.
The committed sweep (commit 8d9a7a7, ``make jtol JTOL_OPTIONS="--processes 6"``, 4428 CPU-s with
the bring-ups) moved no point by more than 0.80 decade.

.. list-table:: Tolerance from 1 to 50 MHz, model estimate with fitted tails (make jtol at 8d9a7a7)
   :header-rows: 1

   * - Corner
     - Codes (CTLE, fb, os)
     - 1 MHz
     - Least from 1 to 50 MHz
   * - tt
     - 5, 2, 31
     - 0.484 UIpp
     - 0.422 UIpp at 10 and 50 MHz
   * - ss_hot
     - 6, 3, 31
     - 0.461 UIpp
     - 0.406 UIpp at 3 MHz
   * - ff_cold
     - 6, 0, 31
     - 0.492 UIpp
     - 0.422 UIpp at 3, 10 and 50 MHz

.. figure:: jtol.png

   Largest sinusoidal jitter at an estimated 1e-12 against its frequency, model estimate from
   ``make jtol`` (``doc/jtol.txt``) at commit 8d9a7a7 on the parameter sets of commit 10b0d91, with
   kp 32, ki 2 and two RTL cycles, 200 ppm, 3 ps rms RJ and 2 mV rms pin noise, worst of seeds 1 to 4,
   each tail of the phase error fitted beyond its 0.05 quantile, 8000 recorded updates a run or 16
   SJ periods. The star is the specification's point.

The design target is 0.5 UIpp from 1 to 50 MHz. With the fitted tails it is missed at every corner,
by up to 0.094 UIpp at ss_hot, while the specification's 0.4 UIpp at 1 MHz holds with 0.461 to
0.492 UIpp. The plain average of release v1.1.1 gave a least tolerance of 0.508, 0.539 and
0.414 UIpp (commit b94aa87, on the parameter sets of commit 8577343, where training at ff_cold took
CTLE 5 and fb 2), but most of those points rested on fewer than 10 instants. The fit is
pessimistic (section Fitted tails of the phase error), 5 to 17 decades above the deep fits of long
runs at the points we ran, so these tolerances are lower bounds. With kp 28 and two cycles the row
jtol_ber holds at every corner in scratch runs (-13.46, -12.49 and -13.23 at tt, ss_hot and
ff_cold, on the ss_hot codes of the earlier training rule), but that loop has not been swept by
``make jtol`` (note on the convergence of the CDR's BER estimate).

The loop dithers around its mean with 200 ppm and no SJ, and a sinusoid near the dither's period
dwells at its peaks, where the dither's largest excursions add to it. A lower kp or a shorter delay
shrinks the dither. The table below was swept with the plain average on the parameter sets of
release v1.0 (commit 37896de) at their codes then (CTLE 5, fb 0, os 31), where the present loop
missed the target at ss_hot.

.. list-table:: Loop gain and delay at ss_hot, least of seeds 1 to 4, model estimate
   :header-rows: 1

   * - Loop
     - 1 MHz
     - 3 MHz
     - 5 MHz
     - 50 MHz
   * - kp 64, 3 cycles (release v1.0)
     - 0.859
     - 0.414
     - 0.359
     - 0.508
   * - kp 32, 2 cycles (present)
     - 0.563
     - 0.523
     - 0.492
     - 0.477
   * - kp 24, 2 cycles
     - 0.586
     - 0.508
     - 0.500
     - 0.492
   * - kp 32, 1 cycle
     - 0.594
     - 0.531
     - 0.539
     - 0.500

The figures are UIpp from ``python3 -m wolim.model.jtol`` with ``--kp``, ``--cycles``,
``--frequencies 1,3,5,50`` and ``--corners ss_hot`` (the v1.0 loop at all three corners) on the v1.0
parameter sets and codes. One RTL cycle would need the votes, the proportional update and the PI
decode in the same clk_125 cycle as the gearbox's output, which the logic does not do. Swept at 1,
2, 3, 5, 10, 20 and 50 MHz on all three v1.0 sets, kp 32 with one cycle holds 0.5 UIpp everywhere, least
0.500 UIpp at ss_hot and 50 MHz (loop peaking note). A kp of 24
acquires 200 ppm from a zero integral much more slowly than 32 (loop peaking note), so we keep 32.

Word source
-----------

``words.WordSource`` samples the pin-referred signal through the CTLE and the LA's linear part at
the lane deck's instants. The data sample of bit n lies at

.. math::

   t_n = n\,UI\,(1 + ppm) + SJ(t) + RJ + t_{edge}/2 + \text{pi\_delay\_ps}[d] + \text{slicer\_sample\_delay\_ps}

where t\ :sub:`edge`/2 is the I clock's crossing, and its edge sample lies
(pi_edge_delay_ps[e] − pi_delay_ps[d]) mod 1 ns later. The data code is followed round the shortest way
between steps, so a step from 31 to 0 moves the clock by one PI step. The bits taken on the falling
clock edges (dat1 and edg1) lag by pi_duty_error_ps, the worst duty error of the first quadrant. The decision is the sign of the
signal plus the chain offset, the offset DAC's shift, any input offset and Gaussian noise. The chain
offset was measured at CTLE code 3 and is scaled to other codes by the DC gains, because it arises
after the CTLE. With cal asserted the far end is not seen.

The PI tables come from the pi bench's deck swept over codes 0 to 7 only, with the edge PI at 8 to 15.
A code eight steps on gives the interpolator the same weights on inputs a quarter period later, so its
delay is taken as a quarter period longer. The pi bench sweeps all 32 codes and prints how far they
stray from this (row pi_quadrant, 0.36, 1.78 and 0.37 ps at tt, ss_hot and ff_cold in the CI run of
release v1.1, commit 6b14819, schematic). The quarter sweep takes about 250 CPU-s a corner against about 500 for
the whole one.

Results
-------

The figures below are model estimates printed by the model bench
(``signoff sim signoff/wolim.toml model --corner CORNER``, blocks as schematics with the CTLE
extracted) in the CI run at commit 05a87a3 (version 1.1.2, ``.ci/run`` on a clean clone). Each run
measured its own parameter set and ran the logic's bring-up on it. The codes it found are those of
the lane bench in the same CI run at every corner. Its parameter sets agree with those committed in
tests/cases at commit 10b0d91, which the logic bench reads, within a relative 1.5e-5 (leaving out
entries below 1e-12, which are rounding at zero). The CDR figures include the logic's 2.76 ns to the interpolator pins
and assume 2 mV of white pin noise to 10 GHz, 3 ps rms RJ, 0.4 UIpp of 1 MHz SJ, 200 ppm and a 5 mV
residual offset. They come from 64000 simulated bits (seed 1), and the jitter tolerance row from 28
runs of 128000 bits (3584000 bits in all), each carried on to twice the bits for the convergence
check. Every BER has the phase error's tails fitted beyond the 0.05 quantile.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - codes of the bring-up (CTLE, fb, os, data PI)
     - 5, 2, 31, 19
     - 6, 3, 31, 15
     - 6, 0, 31, 5
   * - cdr_log10_ber
     - -16.64
     - -20.07
     - -20.75
   * - cdr_histogram_log10_ber, the plain average
     - -93.57
     - -106.01
     - -106.79
   * - CDR peak phase error
     - 97.2 ps
     - 101.8 ps
     - 91.9 ps
   * - total loop delay
     - 25.44 ns
     - 25.46 ns
     - 25.40 ns
   * - measured PI-to-dout delay in it
     - 6.68 ns
     - 6.70 ns
     - 6.64 ns
   * - jitter tolerance at 1 MHz, seed 1
     - 0.469 UIpp
     - 0.453 UIpp
     - 0.516 UIpp
   * - jtol_log10_ber, worst frequency
     - -12.78 at 2 MHz
     - -12.22 at 3 MHz
     - -13.04 at 3 MHz
   * - jtol_log10_ber_2x, and the largest move of a point
     - -13.15, 0.65 decade
     - -12.53, 0.47 decade
     - -12.92, 0.93 decade
   * - inner eye at the pins, Q
     - 174 mV, 18.6
     - 229 mV, 22.4
     - 167 mV, 14.9
   * - noise at the LA input, pin referred
     - 4.68 mV
     - 5.11 mV
     - 5.59 mV
   * - statistical eye width at 1e-12
     - 0.69 UI
     - 0.76 UI
     - 0.67 UI
   * - LA output eye (model waveform)
     - 1450 mV, 0.894 UI
     - 1444 mV, 0.933 UI
     - 1458 mV, 0.886 UI
   * - timing margin
     - 235 ps
     - 226 ps
     - 240 ps
   * - bench CPU time (blocks, bring-up, model)
     - 599 CPU-s (395, 57, 147)
     - 588 CPU-s (387, 50, 151)
     - 631 CPU-s (426, 56, 149)

The benches of the CI run ran side by side on 8 cores, so their CPU times run high against an idle
machine. The model's figures take 147 to 151 CPU-s a corner, most of it the jitter tolerance row's 28
runs of 17000 updates each (1000 to settle, 8000 recorded and 8000 more for the check), against 51 to
53 CPU-s with
the plain average on 2000 recorded updates in the CI run at commit e3f6ac0. The bring-up takes 50 to
57. At ss_hot training now takes feedback 3 instead of 2, because at 7 codes the pair with fewer
errors wins (note Training's last tie).

With the fitted tails the CDR figures fell by many decades against the plain average of the same
runs, -16.64 against -93.57 at tt, because the fit extends the tails that the plain average never
sampled. The 1 MHz row cdr_ber still holds at every corner, with 4.6 to 8.8 decades to spare, and
the row jtol_ber holds with 0.22 decade at ss_hot (3 MHz), 0.78 at tt and 1.04 at ff_cold. No point
of the row moved by more than 0.93 decade at twice the bits.

.. figure:: bathtub_tt.png

   Bathtub of the statistical eye at tt, at the bring-up's codes CTLE 5 and fb 2, with and without
   3 ps rms RJ (``make model-plots`` at commit f4aadc1, model estimate on the tt parameter set of
   commit 10b0d91). It is 0.69 UI wide at 1e-12 with 2 mV rms pin noise to 10 GHz, a 5 mV offset,
   random data and no sinusoidal jitter.
