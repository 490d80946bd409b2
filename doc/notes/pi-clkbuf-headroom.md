# Headroom of the interpolator and clock buffer tails

Every CML tail of the interpolator (the two shaping stages and the eight steering cells) and of the
clock buffer (input and limiting stage) is drawn from a local wide unit inside its block. We hold each
of them at ss_hot to a vds of at least the kit model's vdss plus 50 mV, with 25 mV of design margin
above that, at every interpolator quadrant and at the current of the bias rule. The rule is a current
that tracks 1/R of rppd, 50 uA a unit at tt, 45.0 uA at ss_hot and 55.9 uA at ff_cold, so a PI cell
carries 135 uA at ss_hot and its load drops stay at their tt values.

## What failed

With the rule's current in the tails, the interpolator had no headroom left at ss_hot.

| Tail | Units | Current (uA) | vds (mV) | vdss (mV) | Margin (mV) |
|---|---|---|---|---|---|
| PI shaping stage (xmit, xmqt) | 8 | 366 | 211 | 175 | -13.3 |
| PI cells (xm0t to xm7t) | 3 | 135 | 193 | 175 | -31.4 |
| clock buffer input stage (xmta) | 2 | 93 | 230 | 175 | 5.1 |
| clock buffer limiting stage (xmtb) | 4 | 186 | 230 | 175 | 5.7 |

The margin is vds less vdss less 50 mV. These come from a scratch operating point at ss_hot of one
interpolator and its clock buffer with the clock lines at their 0.9 V common mode, the reference of
the rule's circuit scaled by 1.293 so that the PI cells carry exactly 135 uA (circuits of commit
5653985). Transients of the same circuit with the real quadrature lines (6 ns, the last 3 ns taken)
give the same picture at codes 0, 8, 16 and 24, with minima of -13.0 mV (shaping stage), -34.9 mV
(cells), 7.0 mV (input stage) and 10.8 mV (limiting stage). At the present bias, which leaves the
tails about 15 % short at ss_hot, the cells and the shaping stage kept 25.6 and 19.8 mV.

## Cause

Each tail sits one pair vgs and one switch drop below the common mode of its gates, and the rule's
current raises all three terms. The shaping stage's 6 um sign switches dropped 100 mV at 366 uA. The
cells' 4 um pairs ran at 17 uA/um with 0.65 V of vgs (the body effect adds to the table's 0.62 V), and
their switches dropped 48 mV. The clock buffer's 4 um input pair needed 0.60 V below the
interpolator's 0.83 V output common mode. The 12 um tail unit's vdss, 0.175 V, took the rest.

## Fix

We kept the loads, swings and common-mode levels, because the steps of the interpolator depend on the
shaped clocks, and changed only devices that sit below the loads.

| Device | Before | After | Gain at ss_hot |
|---|---|---|---|
| tail unit and local diode (XMB4, every tail) | 12 by 0.5 um | 24 by 0.5 um | vdss 0.175 to 0.153 V |
| shaping stage sign switches (XMis, XMix, XMqs, XMqx) | 6 um | 12 um | drop 100 to 52 mV |
| cell switches (XM0si to XM7sq) | 4 um | 8 um | drop 48 to 29 mV |
| cell pairs (XM0ia to XM7qb) | 4 um | 6 um | vgs 0.65 to 0.61 V |
| clock buffer input pair (XMa, XMb) | 4 um | 6 um | vgs 0.60 to 0.56 V |

No instance was renamed, and the currents, loads and capacitors are as before. At ss_hot with the
rule's current the same operating point gives these figures.

| Tail | Current (uA) | Share of the rule | vds (mV) | vdss (mV) | Margin (mV) | Least margin in the transients (mV) |
|---|---|---|---|---|---|---|
| PI shaping stage (xmit, xmqt) | 361 | 1.003 | 260 | 153 | 57.2 | 59.6 |
| PI cells (xm0t to xm7t) | 135.0 | 1.000 | 255 | 153 | 53.4 | 46.5 |
| clock buffer input stage (xmta) | 91.0 | 1.011 | 267 | 153 | 65.4 | 63.5 |
| clock buffer limiting stage (xmtb) | 177 | 0.985 | 240 | 153 | 37.7 | 40.9 |

In the operating point the clock lines are balanced, so the figures are the same at codes 0, 8, 16
and 24. The transient column is the least over codes 0, 4, 8, 12, 16, 20, 24 and 28, each run with the
real quadrature lines, one interpolator and two clock buffers with 20 fF on each output (reference
scaled by 1.175). By quadrant
the cells' least margin is 48.2 to 48.5 mV at codes 0, 8, 16 and 24 and 46.5 to 46.7 mV at the
mid codes. At tt and ff_cold, with the cells at the rule's current, the least margin in the operating
point is 108 and 154 mV, both in the shaping stage.

The wider pairs load the shaping stage and the interpolator output a little more, which shows in the
data-to-edge skew (below). The larger tail unit also lowers the tails' own error against their local
diode at ss_hot, from 0.885 to 0.934 of the diode's current in the cells, because the tails' drains now
sit closer to the diode's.

## Interpolator bench

The pi bench before and after, schematic, with its own ideal 50 uA reference. The tt row before and
every row after are `signoff sim signoff/wolim.toml pi --corner CORNER`. The ss_hot and ff_cold rows
before ran the bench's own deck and measurement (measure_pi of the pi bench) from a scratch script
outside signoff, with the same corner header and netlists. The largest steps before equal those of the
v1.0 CI run at all three corners.

| Corner | Run | Largest step (ps) | Smallest step (ps) | Data-to-edge skew (ps) | Quadrant error (ps) | Duty error (ps) | clk to clkb skew (ps) | Digital duty error (ps) | Digital skew (ps) | PI current (mA) | Data buffer current (mA) | CPU-s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | before | 39.17 | 20.14 | 4.05 | 0.33 | 3.26 | 0.83 | 1.34 | 3.39 | 2.014 | 0.725 | 712 |
| tt | after | 39.22 | 20.75 | 5.07 | 0.36 | 2.84 | 1.05 | 1.39 | 3.58 | 2.132 | 0.734 | 725 |
| ss_hot | before | 43.14 | 14.41 | 6.17 | 1.40 | 6.05 | 1.34 | 3.17 | 6.60 | 1.743 | 0.631 | 722 |
| ss_hot | after | 42.89 | 16.02 | 7.57 | 1.67 | 5.49 | 1.79 | 3.59 | 6.90 | 1.844 | 0.637 | 720 |
| ff_cold | before | 37.68 | 22.21 | 3.19 | 0.31 | 1.81 | 1.26 | 1.15 | 3.02 | 2.348 | 0.853 | 741 |
| ff_cold | after | 38.01 | 22.29 | 4.21 | 0.41 | 1.85 | 1.45 | 1.17 | 3.29 | 2.495 | 0.864 | 718 |

Every row of the bench holds at the three corners. The largest step at ss_hot stays above the 40 ps
design target (the open item on the interpolator's step target). The data-to-edge skew rose by 1.0 to
1.4 ps and stays within its 10 ps row. The interpolator draws 6 % more at tt (2.13 mA against the
2.5 mA budget), because its tails now lose less against their local diode.

## Hold and ramp benches

Both ran after the change, `signoff sim signoff/wolim.toml BENCH --corner CORNER`, schematic. They were
not rerun on the circuits before it.

| Bench | Corner | Figures | CPU-s |
|---|---|---|---|
| hold | tt | hold margin 28.1 ps (slack 113.1 ps, hold time 85 ps), no wrong capture | 208 |
| hold | ss_hot | hold margin 22.1 ps (slack 147.1 ps, hold time 125 ps), no wrong capture | 168 |
| hold | ff_cold | hold margin 23.7 ps (slack 88.7 ps, hold time 65 ps), no wrong capture | 220 |
| ramp | ss_hot | narrowest phase 461.6 ps (dclkb high), need 200 ps, no divider slip | 550 |

The phase offset ramp note gives 457.4 ps and 331 CPU-s for the ramp bench at ss_hot before this
change. We did not look into the longer run.

## Step target

The largest step at ss_hot (42.89 ps) still misses the 40 ps design target. While choosing the fix we
also tried the shaping stage's load, each time with its capacitor scaled to keep the first pole. These
are scratch sweeps of the first quadrant with the pi bench's measurement at ss_hot (the other quadrants
taken by the quadrant rule), with the rule's current in the tails, outside signoff. The same sweep on
the circuits before the change, at the bench's own 50 uA, gave 43.06 ps.

| Shaping load | Gate swing | Largest step (ps) | Smallest step (ps) | Data-to-edge skew (ps) | Cell tail margin (mV) |
|---|---|---|---|---|---|
| 1.2 kohm, 96 fF (this change) | as before | 42.24 | 17.56 | 7.52 | 53.4 |
| 1.0 kohm, 116 fF | 17 % less | 43.21 | 15.87 | 8.46 | 80 |
| 1.3 kohm, 89 fF | 8 % more | 42.08 | 18.00 | 7.39 | 39.2 |

Neither moves the step by more than 1 ps, so the load stays at 1.2 kohm. The sweeps and the cell tail
margins (operating point at ss_hot) had the reference scaled by 1.175 to 1.18, which puts the cells
within 3 % of the rule's current.

## Open point on the tail currents

Each block's tails mirror its local diode, whose drain sits at its own vgs while the tails' drains
follow the corner. At the rule's current the tails carry this share of the diode's current (scratch
operating points as above).

| Corner | Tail vds, cells (mV) | Diode vds (mV) | Cells | Shaping stage | Buffer input | Buffer limiting |
|---|---|---|---|---|---|---|
| ss_hot | 256 | 334 | 0.934 | 0.938 | 0.945 | 0.921 |
| tt | 332 | 322 | 1.009 | 0.973 | 1.009 | 0.991 |
| ff_cold | 412 | 304 | 1.096 | 1.015 | 1.086 | 1.075 |

The spread of 16 % in the cells from ss_hot to ff_cold lies inside the interpolator and the clock
buffer, so the bias block alone cannot bring every tail within 5 % of the rule at every corner. At
ff_cold the unit runs in weak inversion, where the drain voltage moves the current most. A 48 by 1 um
unit narrowed the spread only to 14 % (0.963 to 1.102). A replica of the tails' drain voltage at the
local diode would remove it, and it is not part of this change.

The note "Tail currents of the interpolator and clock buffer" gives the replica references that
now remove this spread.
