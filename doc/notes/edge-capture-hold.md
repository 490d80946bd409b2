# Edge capture hold at +7 codes

The edge slicers are retimed on dclk, which comes from the data interpolator. When the logic applies a
data phase offset, dclk moves away from the edge clock. At the largest positive offset, +7 codes,
the dclk edge that must still take the previous edg0 sample comes only about one code before the clke
edge that launches the next one. The hold bench measures what is left of the first retime flop's hold.

## Method

The bench runs both interpolators on the shared quadrature lines with their three clock buffers, the
four slicers, the divider and the four demux4, wired as in the lane. The data interpolator sits at
code 15 and the edge interpolator at code 16, that is centre code 8 plus 7 and plus 8. The data are a
1100 pattern made from clkeb, which a bridge senses and a digital buffer delays by two periods, so the
crossings sit on the edge sampling instants as the CDR puts them. Every clke sample then falls on a
settled bit that alternates from period to period. This is the fastest decision edg0 can make, so it
is the hold case. Levels, edges and the 400 ohm source come from the demux bench.

For every edg0 change after 8 ns, the bench takes the clke edge that launched it and the dclk edge
nearest that one. The least time from that dclk edge, at the demux4 r1 pin, to the change is
`hold_slack_ps`. A second run of one demux4 steps a data change towards its r1 edge, from 300 ps after
it in 5 ps steps, the way the demux bench finds the setup time. The earliest change that the first
flop does not take is `hold_time_ps`, and `hold_margin_ps` is the slack less the hold time. The bench
also checks that the first flop holds the previous edg0 sample after every capture edge
(`capture_errors`).

## Results

`signoff sim signoff/wolim.toml hold --corner CORNER`, schematic.

| Corner | clke after dclk | edg0 clock to output | Slack | Hold time | Margin | CPU-s |
|---|---|---|---|---|---|---|
| tt | 19.0 ps | 94.2 ps | 113.2 ps | 85 ps | 28.2 ps | 109 |
| ss_hot | 15.3 ps | 130.3 ps | 145.7 ps | 125 ps | 20.7 ps | 118 |
| ff_cold | 20.7 ps | 69.0 ps | 89.8 ps | 65 ps | 24.8 ps | 118 |

No capture took the new sample at any corner. The hold time is quantised to 5 ps, and the margin
includes no clock jitter, mismatch or layout parasitics.

The design review asks for the run at ff_cold, where the slicer decides fastest, but ss_hot is
tighter. From ff_cold to ss_hot the slicer's clock-to-output delay grows by 61 ps, the flop's hold
time at the pin grows by 60 ps, and the two clocks draw 5 ps closer. The row hold_margin therefore
holds at every corner.

We put the centre at code 8 because the interpolator's step is smallest across a quadrant boundary,
which brings the two clocks closest. Scratch runs of the same bench at ff_cold (outside signoff) with
centre code 0 (codes 7 and 8) gave a 20.7 ps clock lag and 24.7 ps margin, and with centre code 12
(codes 19 and 20) a 34.5 ps lag and 36.6 ps margin.
