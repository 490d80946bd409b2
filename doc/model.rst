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
((phase + 512) >> 10) mod 32. The defaults are kp = 64 and ki = 2.

The simulation runs the loop on the word source. The votes of an update act on the PI a total loop
delay after the update's last data sample. That delay is 3 × 8 ns, plus 2.76 ns from clk_word at the
logic's port to its latest interpolator pin (te[2] in the routed logic at the slow Liberty corner with
5 % derate, flow bench), plus the measured time from a PI code step at the pins to the first dout
change (``loop_delay_ns``). We add the slow corner's 2.76 ns at every corner. Because the delay is applied to each bit's
sampling instant, a fraction of an update is kept, and the 8 ns spread of the vote window comes on
top. The frequency register starts at the value that cancels the frequency offset, as it stands after
acquisition. The run has 1000 updates to settle and 4000 that are recorded (64000 bits, seed 1).

``cdr_log10_ber`` averages the statistical eye with 3 ps rms RJ over the data sampling instants of
the recorded bits, under 0.4 UIpp of 1 MHz SJ, 200 ppm and 2 mV of noise. The peak phase error is the
largest distance of a sampling instant from their mean, random jitter excluded, and includes the PI's
own steps. ``jtol_1mhz_uipp`` is the largest 1 MHz SJ for which the estimate stays at 1e-12 or below,
found by seven bisection steps between 0 and 2 UIpp on runs of 2000 recorded updates.

The table shows how kp trades dither against slew, from ``cdr.estimate`` and ``cdr.jtol_1mhz_uipp``
on the synthetic parameters of ``tests/model_synthetic.py`` (CTLE 6, fb 3, ki 2, seed 1, total loop delay
35 ns).

.. list-table::
   :header-rows: 1

   * - kp
     - log10 BER
     - peak phase error
     - jitter tolerance at 1 MHz
   * - 48
     - -41.5
     - 74 ps
     - 0.67 UIpp
   * - 64
     - -33.2
     - 89 ps
     - 0.84 UIpp
   * - 80
     - -25.7
     - 103 ps
     - 0.92 UIpp

A kp of 48 gives less dither but barely outruns the 5 ps per update slope of 0.4 UIpp SJ at 1 MHz,
so we keep 64. The integral gain changes none of these figures by more than the run-to-run spread.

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
stray from this (row pi_quadrant, 0.33, 1.40 and 0.31 ps at tt, ss_hot and ff_cold in the CI run of
release v1.0, commit 37896de). The quarter sweep takes about 250 CPU-s a corner against about 500 for
the whole one.

Results
-------

The figures below are model estimates from ``python3 -m wolim.model.report
tests/cases/params_<corner>.json`` on the parameter sets committed in 37896de. The model bench of the
CI run of release v1.0 (commit 37896de) wrote those sets from the block netlists with the CTLE
extracted, and the report gives exactly the figures that bench printed. The CDR figures include the
logic's 2.76 ns to the interpolator pins. They assume the 2 mV of white pin noise to 10 GHz, 3 ps rms
RJ, 0.4 UIpp of 1 MHz SJ, 200 ppm and a 5 mV residual offset, and the CDR figures come from 64000
simulated bits (seed 1). The codes are the model's own choice (the CTLE code with the largest voltage
margin at feedback code 1, then the feedback code with the widest statistical eye), which is not
always the pair that the logic's training takes (6, 1 at tt, 5, 0 at ss_hot and 6, 1 at ff_cold in the
lane bench of the same CI run).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - codes chosen (CTLE, fb)
     - 6, 3
     - 6, 3
     - 6, 1
   * - cdr_log10_ber
     - -119.6
     - -133.9
     - -95.7
   * - CDR peak phase error
     - 95.0 ps
     - 105.1 ps
     - 92.9 ps
   * - total loop delay
     - 33.45 ns
     - 33.46 ns
     - 33.43 ns
   * - jitter tolerance at 1 MHz
     - 0.92 UIpp
     - 0.91 UIpp
     - 0.89 UIpp
   * - inner eye at the pins, Q
     - 197 mV, 18.2
     - 229 mV, 22.4
     - 165 mV, 14.6
   * - noise at the LA input, pin referred
     - 5.41 mV
     - 5.12 mV
     - 5.65 mV
   * - statistical eye width at 1e-12
     - 0.74 UI
     - 0.77 UI
     - 0.68 UI
   * - LA output eye (model waveform)
     - 1451 mV, 0.929 UI
     - 1396 mV, 0.934 UI
     - 1528 mV, 0.889 UI
   * - timing margin
     - 257 ps
     - 232 ps
     - 242 ps

.. image:: bathtub_tt.png
