# Interpolator steps from the shape of the shaped clocks

## What failed

The first interpolator shaped each input with one pole (the shaping stage's 1.2 kohm loads and a
capacitor across them, about 300 ps). Swept alone at tt, with each code held 4 ns and timed at the
interpolator output, its steps ran from 19 to 47 ps, the largest at the third code of each quadrant.
A larger capacitor (600 ps) brought the largest step to 41 ps but left the pair gates with about
40 mV, too little for the clock buffer. These were scratch transients of one interpolator, outside the
committed benches.

## Cause

Two things bent the code-to-delay curve. A single pole turns the 1 GHz square into exponential
segments that are steep just after each source edge and flat before the next one, so the interpolating
pairs see different slopes on either side of a crossing and the steps lean towards the start of each
quadrant. And the 0.19 V that the pairs saw at their gates compressed them near the peaks, which
flattens the sum at mid codes in the same way as the trapezoids of the design review's case.

## Fix

Each shaping stage now has two poles: its load (1.2 kohm with 96 fF across) and a series 2 kohm into
24 fF across plus the pair gates. The result is close to a rounded triangle, symmetric about its
crossings, of about 0.1 V at the gates. The interpolator output alone then steps 25 to 36 ps at tt and
23 to 36 ps at ss_hot in the same scratch sweep. The steps of the whole pi bench (through the clock
buffers) are in the pi bench results.

## Faster source edges

The shaping stage also has to hold when the quadrature source has 50 ps edges instead of 100 ps.
One run of the pi bench at tt with `--edge-ps 50` (schematic, outside signoff) gave a largest
step of 37.9 ps and a smallest of 21.4 ps, against 39.0 and 20.7 ps with the nominal edges.
