# Measuring the LA's delay in limiting

## Design

The model treats the LA as its small-signal transfer followed by a static limiting curve, and a
limiting LA is slower than that. The block simulations therefore measure the difference at every
corner and hand it to the model as `la_limit_delay_ps`, one value per fb code.

One deck holds four copies of the LA, one per fb code. Every copy has its offset DAC at code 32
(CTLE bits of code 3) and four slicers as load, clocked at 1 GHz a quarter period apart like the
lane's data and edge slicers. All copies see the same ideal differential input about the CTLE's
output common mode from the servo run:

| Input | Value |
|---|---|
| Levels | ±150 mV differential |
| Edges | 100 ps, 0 to 100 % |
| Edges per run | 4, rising first, 1031.25 ps apart |
| First edge | 500 ps |

The spacing makes each edge fall 31.25 ps later against the slicer clocks than the one before, so
the kickback of the slicers is averaged over the edges. For every edge we take the LA output's
zero crossing less the input's. The same input is then passed through the measured small-signal
la[fb], normalised and interpolated as the model does it, and timed the same way. The parameter is
the transistor delay less the small-signal delay, both averaged over rising and falling edges so
that the LA's own offset drops out.

The extraction fails when the input does not start with a rising edge and alternate, or when an
input edge is not followed by exactly one output crossing in its own direction before the next
edge. An inverted or missing output edge therefore stops the model bench.

## Results

Schematic, 4 edges per run:

| Corner | fb 0 | fb 1 | fb 2 | fb 3 | Run |
|---|---|---|---|---|---|
| tt | 1.7 ps | 18.7 ps | 25.8 ps | 31.2 ps | model bench, tt |
| ss_hot | 5.8 ps | 20.7 ps | 27.2 ps | 32.3 ps | `limit_delays` alone, input at 0.845 V |
| ff_cold | -2.6 ps | 17.4 ps | 25.3 ps | 31.2 ps | `limit_delays` alone, input at 0.891 V (tt's) |

At tt the transistor LA takes 182.8, 180.1, 177.1 and 174.2 ps from fb 0 to 3, and its small-signal
transfer 181.1, 161.3, 151.3 and 143.0 ps. Rising and falling edges differ by about 1 ps and the
clock phase moves a crossing by less than 1 ps. At fb 0 the two agree within 2 ps. Raising the fb
code shortens the small-signal delay by up to 38 ps but the delay in limiting by only 9 ps, and that
difference is what the model was missing. A value slightly below zero at fb 0 is within the accuracy
of the method.

The standalone runs used the corner's own CTLE output common mode where its model bench had
measured one. In the model bench at tt, adding 18.7 ps at fb 1 moved the LA-output eye centre from
0.313 to 0.350 UI, the handoff code from 4 to 5 and the expected sampling offset from -0.073 to
-0.036 UI.

The run costs 9 to 18 CPU-s a corner on the loaded machine. We limit the transient step to 20 ps,
which takes less than half the time of 5 ps and moves the delays by less than 0.5 ps.
