# Loop delay from a PI code step to dout

The CDR estimate needs the time from a change of the PI control pins to the first dout word that the
new phase changes. The model adds the RTL's own cycles to it. The pi bench measures it at the start of
its own run, with the real interpolators, clock buffers, slicers, demultiplexers and divider.

## Method

The control pins of both interpolators come from a four-stage shift register clocked by clk4, so the
codes step on the fourth rising edge of clk4 plus 100 ps, at the place in the word where the logic's
registered outputs would change them. Before the step the data interpolator sits at code 24 and the
edge interpolator at code 0. After it they move to codes 0 and 8, where the sweep of the code table
starts.

Until 28 ns the slicers see clkd itself as a bit pattern (500 mVppd differential, 120 ps edges),
delayed by two periods and 135 ps. A bridge senses clkd into a digital buffer with that delay, so the
clock pin carries no extra load. The pattern's crossings therefore sit 135 ps after the clkd edges at
every corner, and dat0, which samples about 20 ps after clkd rises, reads the 0 just ahead of a rising
crossing (dat1 reads 1). For two periods after the step the pattern still follows the old phase. The
step moves the clock 250 ps later, so the first samples of the new phase fall after the crossing and
read the other bit. The bench fails the run unless:

- the crossing lies at least 60 ps from both sampling instants, from the step size in the same run,
- every dout pin holds the old phase's bit when the step reaches the pins,
- the first dout pin to change after the step changes to the new phase's bit before 28 ns.

The loop delay is the time of that change less the time at which the control pin (sgnqd) crosses
mid-supply. The step moves eight codes to give the crossing room, while the loop itself mostly steps
one code. The figure still applies, because dout changes only when a word is loaded and the first
sample of the new phase is the first bit of its word (the results below), so a one-code step that shows at any
of the next three clkd edges lands in the same word.

## Results

`signoff sim signoff/wolim.toml pi --corner CORNER`, schematic. The ss_hot run stepped on the third
clk4 edge, one word earlier than the bench does now, which moves every time in the row by 4 ns but
not the delay, because the step keeps its place in the word.

| Corner | Loop delay | Step at the pins | First new sample (clkd) | First dout change |
|---|---|---|---|---|
| tt | 6.652 ns | 14.794 ns | 15.587 ns | 21.446 ns |
| ss_hot | 6.664 ns | 11.051 ns | 11.720 ns | 17.715 ns |
| ff_cold | 6.636 ns | 13.629 ns | 14.513 ns | 20.265 ns |

## Failures on the way

The first version stepped the codes on the first clk4 edge after 3 ns. At tt the control pins moved at
3.85 ns, but the dout pins still held their power-up levels, and the word loaded at 6.5 ns mixed
old-phase bits with a leftover bit from the retime flops, so the first change after the step was not
caused by it. Stepping on the third clk4 edge passed at tt and ss_hot, but at ff_cold, where the
resetless divider came up a word earlier, the last word before the step still read 1 on d00, and the
bench stopped on its check. The step now comes on the fourth clk4 edge. Code 0 is held until 21.17 ns,
so that it settles 4 ns or more after the step. With 2.9 ns it still read 0.6 ps early at tt, which
moved the step from code 31 to 0 by as much.

The second version drove the slicers from a fixed pattern whose crossings lay 560 ps after the I
source's rising crossing, halfway between the tt sampling instants of codes 24 and 0. At ss_hot the
clock arrives 137 ps later than at tt, the crossing fell 13 ps outside the window, and the bench
stopped on its margin check. Deriving the pattern from clkd removes the dependence on the corner.
The third version delayed clkd through an ideal transmission line for the whole run, which raised the
time points at tt from 10 000 to 15 874 and the CPU time by 60 %. The digital delay, stopped after the
loop window, leaves the rest of the run as it was.
