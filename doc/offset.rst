Offset calibration bench
========================

The offset bench runs the RTL trim search, ``offset_cal``, on ones counts that come from the
transistor front end, and then measures what is left of the offset at the pins. It runs once per
corner and mismatch sample, at CTLE code 6 and fb code 1. Code 6 has the CTLE's lowest DC gain, so
at a given fb code the offset DAC's step and the slicers' own offsets referred to the pins are largest
there. Each fb bit lowers the LA gain, so the slicers' offsets referred to the pins are larger still
at higher fb codes. Training picks fb code 3 at ss_hot, and the bench does not run there.

How a sample is measured
------------------------

A transient at each of the 64 offset codes would take minutes, so we measure the pieces of the
ones count separately and put them together in Python.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Run
     - What it gives
   * - DC sweeps
     - With cal asserted, the limiting amplifier's differential output at every offset code. With cal
       released, the output against the pin voltage at code 32, from a current injected at the pads.
   * - Leakage
     - A transient with the far end sending PRBS7 through the channel, cal asserted at the code
       nearest the crossing. The amplifier output's departure from its DC level at the data slicers'
       sampling instants is what the live link adds through the open cal switches.
   * - Slicers
     - The four slicers, clocked as in the lane, on a slow triangle at the amplifier's output common
       mode, driven through the amplifier's load resistance. Each slicer's threshold is the ramp level
       that separates its ones from its zeros.
   * - Trimmed code
     - The pin sweep again at the code the search returned.

The code sweep is graded. Between two codes the offset pins move in a straight line, and the sweep
spends 4 DC steps on a change of bit 0, 8 on bit 1, 16 on bit 2, 48 on bit 3, 96 on bit 4 and 128 on
bit 5, 896 steps in all, of which the 64 at whole codes are kept. In single steps of one code, every
change of bit 2 or above lost Newton's convergence and restarted the operating point from scratch,
which took most of the sweep's time. At whole codes the two sweeps agree within 34 uV at the
amplifier output, inside the solver's tolerance, and samples 1 to 3 at tt give the same figures.

At code k and sampling instant n, a data slicer reads one when the DC output at code k plus the
leakage at n lies above its threshold. This gives 16-bit words for every code, with dat0 and dat1
interleaved and bit 0 earliest, and a small SystemVerilog harness (``benches/offset_cal_tb.sv``)
feeds them to ``offset_cal`` in Icarus, closing the loop through the module's own ``os`` output.
A slicer's offset at the pins is minus the pin voltage at which the pin sweep reaches its threshold,
so a positive offset reads high with the pins at rest.

ngspice draws each device's mismatch in netlist order. The front end therefore comes first in
every front-end deck, and each run prints the threshold shifts drawn for a few of its devices,
which must repeat exactly. The slicer run holds only the slicers and draws its own; in the
leakage run they are an unclocked load.

The bench fails when a simulation fails, when a run does not repeat the sample's mismatch, when a
slicer's threshold lies outside its ramp, or when ``offset_cal`` reports a saturated code or a
signal at the input.

Figures
-------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``offset.residual_mv``
     - Largest offset magnitude of the four slicers at the pins, at the trimmed code.
   * - ``offset.untrimmed_mv``
     - The same at code 32.
   * - ``offset.trimmed_code``
     - Code returned by ``offset_cal``.
   * - ``offset.leakage_uv``
     - Peak leakage of the live far end over the window, referred to the pins by the gain at the
       crossing.
   * - ``offset.dat0_mv`` .. ``offset.edg1_mv``
     - Each slicer's offset at the pins after trim, and ``*_untrimmed_mv`` at code 32.

Results
-------

Runs of ``signoff sim signoff/wolim.toml offset --corner tt,ss_hot`` with 30 samples at each corner
and each corner's nominal run, on the extracted CTLE (parallel fingers merged) and the schematics of
the other blocks. The rows take all 30 samples at tt and the first 10 at ss_hot, whose worst residual
is also the worst of the 30.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - tt
     - ss_hot
   * - Residual offset after trim, worst slicer and sample
     - 3.26 mV
     - 2.62 mV
   * - Offset before trim, worst slicer and sample
     - 25.3 mV
     - 26.6 mV
   * - Trimmed codes
     - 26 to 44
     - 26 to 44
   * - Leakage of the live far end at the pins, peak
     - 779 to 863 uV
     - 1290 to 1409 uV
   * - CPU time a sample
     - 17 to 33 s
     - 22 to 30 s

The leakage was 6.4 uV at tt and 4.1 uV at ss_hot on the schematic. The drawn CTLE has 3.0 fF of
wiring capacitance from each pad to its gate across the open series switch (inp to gp, inn to gn),
which the schematic did not have. The shunt switches hold the gates at VCM through about 270 ohm, so
the coupled data reaches the gates divided down, and the residual stays within the 5 mV limit.

The tails' headroom is no longer measured here. The bias bench measures it once, over every CML
tail of the lane, in the same operating points as the tails' currents.

Limits of the method
--------------------

Simulated slicers are noiseless, so the ones fraction jumps from 0 to 1 between two codes and the
search cannot tell which of them lies nearer the balance point. It takes the upper one, which adds
up to one DAC step of offset reading high. On silicon the circuit's own
noise spreads that step over a few codes and the search lands within about half a step, so the
residual figure is pessimistic by up to half a step.

A slicer decides once a period, so its threshold is known only to the gap between the ramp levels
it sampled. With the rising and falling halves interleaved the largest gap is about 8 mV at the
amplifier output, which puts a threshold within about 4 mV there, or 0.3 mV at the pins.
