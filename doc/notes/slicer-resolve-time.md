# Slicer resolve time at ss_hot

The design target is a decision on 10 mV within 200 ps at ss_hot. The slicer does not meet it. The
table gives the time from the clock crossing half swing to q crossing half swing, with the input
alternating in sign every cycle (0.85 V common mode, 300 ohm source, 5 fF on q and qb). These are
standalone schematic transients of one slicer, outside the committed benches.

| Input (differential) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 10 mV | 190 ps | 278 ps | 136 ps |
| 500 mV | 117 ps | 164 ps | 87 ps |

At ss_hot a fanout-of-four inverter takes 92 ps (inverter table), so 200 ps is about two FO4. The
regenerative pairs sit near 0.5 to 0.6 V during the decision at 1.14 V supply, where both the nmos and
the pmos are barely on, and the regeneration time constant is about 50 ps. Sweeping the tail (3 to
10 um), the input pair (2 to 6 um), the regenerative pairs (1 to 4 um nmos, 0.8 to 3 um pmos) and the
output stage moved the 10 mV figure by about 30 ps. The best figure was 268 ps, with an 8 um tail
that draws 5 % more current; the cell keeps the 6 um tail at 278 ps.

The retime paths need the delay on settled inputs. An edge sample taken on a crossing may resolve
late, and the two retime flops then act as a synchroniser on a value that carries no information.
The demultiplexer bench measures the settled case in place: edg1 reaches its first retime flop 79 ps
ahead of the demultiplexer clock at ss_hot, and the flop still takes data 80 ps after its clock pin,
so the edge path keeps 159 ps of margin.

## Design attempts beyond sizing

We tried three changes to the structure, each aimed at the slow regeneration. Every figure below
comes from one standalone schematic bench of one slicer with the kit's ngspice models (mos_ss,
1.14 V, 85 C), outside the committed benches. The clock is a 1 GHz pulse with 30 ps edges through
100 ohm, and the input changes in the middle of each precharge. Resolve time runs from the clock pin
crossing half swing to q crossing half swing, worst of eight cycles after two settling cycles.
Current is the mean supply current over those cycles at ss_hot. Offset sigma comes from mismatch
samples at tt (mos_tt_mismatch, ngspice seeds 11 and 12, eight slicers a run), each on a staircase
from -30 to +30 mV in 1 mV steps. The memory band is the span of a rising and a falling staircase
(0.2 mV a step, ss_hot) over which the decisions alternate instead of turning over once. Kickback
is the largest common-mode excursion at the slicer inputs behind 300 ohm during evaluation, with
the 10 mV input.

This bench gives 271 ps for the unchanged cell against the 278 ps in the table above, so the
attempts are compared with 271 ps.

| Attempt | 10 mV | 500 mV | Current | Offset sigma | Memory band | Kickback |
|---|---|---|---|---|---|---|
| Cell as committed | 271 ps | 155 ps | 60 uA | 9.6 mV (16 samples) | -0.8 to +1.0 mV | 50 mV |
| 1. Double-tail latch | 318 ps | 208 ps | 93 uA | 8.2 mV (8 samples) | -0.2 to +0.2 mV | 16 mV |
| 2. Cross-coupled pmos enabled late | 296 ps | 152 ps | 73 uA | a sample beyond 30 mV (seed 11) | not run | 50 mV |
| 3a. Input pair 10 um, no precharge of xp and xn | 226 ps | 137 ps | 62 uA | not run | -3.0 to +3.2 mV | 69 mV |
| 3b. Input pair 10 um | 261 ps | 158 ps | 75 uA | 5.2 mV (16 samples) | -0.8 to +0.8 mV | 73 mV |

None of them meets 200 ps at ss_hot. The best figure that keeps the other properties is 261 ps
(attempt 3b), which costs 24 % more current and half as much again in kickback, so the cell stays as
it is. The tt and ff_cold corners were not run for any attempt.

### 1. Double-tail latch

The first stage is the input pair on a clocked tail with pmos precharge on its drains. Its drains
drive nmos devices that hold the latch outputs low and release them one after the other. The latch
is a pair of cross-coupled inverters on its own pmos tail, switched by an inverted clock made in the
cell. The best sizing (1 um first-stage tail, 8 um latch tail, 3 um latch pmos, 2 um release
devices) resolves 10 mV in 318 ps. The latch still regenerates with both devices near 0.55 V, now
with the tail in series, and the clock inverter adds its own delay. A 4 um first-stage tail drained
the first stage within 60 ps, before the latch tail turned on, and the decisions came out wrong. The
structure has almost no decision memory and a third of the kickback, but it is slower.

### 2. Cross-coupled pmos enabled late

The pmos pair's sources go to vdd through a 3 um pmos switch that turns on three inverter delays
after the clock, so that the nmos pair starts the regeneration alone. It resolves 10 mV in 296 ps
(295 ps with a 6 um switch). In the committed cell the pmos pair does not conduct before sp and sn
fall to about 0.65 V anyway, so delaying it gains nothing, and the switch adds resistance in series
with it once it conducts.

### 3. More imbalance before regeneration

The StrongARM's gain before regeneration is mostly that of its input pair. At 5 um the pair runs
near gm/ID 5 and xp and xn collapse within 60 ps, while sp and sn have split by only 44 mV when the
pmos pair turns on. A 10 um pair (3b) raises the split and reaches 261 ps. Leaving out the precharge
of xp and xn as well (3a) shortens the discharge before the nmos pair turns on and reads 226 ps, but
that figure is false. xp and xn then start each evaluation from the last decision's charge, the
decision leans hard towards the opposite of the one before, and an alternating input profits from
it. With the same 10 mV input repeated twice in each sign, 3a makes three wrong decisions out of
eight. A 20 um pair without that precharge gave the same decision every cycle on the alternating input.

### Where the time goes

In the committed cell at ss_hot the split of sp and sn reaches half the supply 232 ps after the
clock with a 10 mV input, and q follows 39 ps later. Taking every gate off sp and sn gains only
5 ps, so the regeneration itself sets the figure. Its time constant is about 59 ps from the point
where the pmos pair turns on (44 mV split at 80 ps) to the half-supply split. Every structure we
tried regenerates in cross-coupled devices biased near 0.55 to 0.6 V, so a decision within 200 ps at
ss_hot needs either a higher gate drive during regeneration or a larger imbalance before it than
these sizes give.
