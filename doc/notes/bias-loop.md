# Bias loop

The bias block holds the reference current in its vbn unit XM1 with the unit's drain at the drain
voltage of the blocks' input mirrors. An amplifier compares the pin, which is XM1's drain, with a
target and drives vbn. This note covers the loop that amplifier closes, its margins with every block
on vbn, the target, and the start-up from a supply ramp.

## What failed

In the v1.1 block the target was the drain pr of a replica, a second vbn unit XM2 under an 8 um by
0.5 um pmos diode. pr drove both the amplifier's second input XMP4 and its tail XMP2. So vbn, XM2,
pr and XMP4 formed a loop of their own, and it was positive: a higher vbn pulled pr down, which
steered more of the tail into vbn. Its gain was above 1, so with XMP3's gate held the amplifier
latched (finding X2 of the design review, section Review of v1.1). The block only worked because the
path through the pin was the stronger one, and the loop was conditionally stable.

Broken at XMP3's gate, the old loop gain sits at -180 degrees at DC (scratch AC decks, every block
of the bias bench on vbn, schematic blocks with the extracted CTLE, bench reference at the rule).

| Corner | DC loop gain | Crossover | Phase margin | Gain margin |
|---|---|---|---|---|
| tt | 28.3 dB at -180° | 20.3 MHz | 30.9° | 9.8 dB at 41.7 MHz |
| ss_hot | 27.1 dB at -180° | 15.3 MHz | 34.1° | 10.2 dB at 33.3 MHz |
| ff_cold | 29.3 dB at -180° | 26.3 MHz | 27.9° | 9.4 dB at 51.5 MHz |

## What replaced it

The target pt no longer depends on vbn. It is the drain of a pmos XMP1 whose current flows through
rppd to ground, and the amplifier's tail hangs from pt as well. Nothing in the amplifier sees vbn
but its output, and the only loop left runs from vbn through XM1 and the pin to XMP3's gate. It is
negative.

A fixed target can't follow the reference when the chip moves it within its 10 % tolerance, while
the blocks' input diodes carry the reference itself, so their drains part from pt by about 15 mV at
0.9 and 1.1 times the rule. The old replica followed the reference. What decides the target is the
worst tail over the corners and the reference's ends, which the startup bench prints.

### First target

We first gave XMP1 the blocks' input size, 8 um by 0.5 um, as a diode over 43.5 um of 1 um rppd
(commits 08049ee and 6695dbe). Its current is (vdd - vsg)/R, 0.89, 1.00 and 1.13 times the rule at
ss_hot, tt and ff_cold, so pt moved only 0.14 V from ss_hot to ff_cold where the blocks' drains move
0.17 V. The length split the error evenly, 18 mV above those drains at ss_hot and 18 mV below them
at ff_cold. This held the bias bench (3.09, 3.77 and 3.89 % at tt, ss_hot and ff_cold) but the
startup bench missed at the reference's ends: 5.47 % at ss_hot (xbufd.xmtb, 1.1 times the rule) and
5.33 % at ff_cold (xpid.xmit, 0.9 times), against 4.70 and 4.52 % with the old replica. Those
tails run low at ss_hot and high at ff_cold, so they need pt below the blocks' drains at ss_hot and
above them at ff_cold. Neither the diode's width (1 to 32 um) nor its length (0.13 to 1 um) widened
pt's span by more than 22 mV.

### Present target

XMP1 is now a narrow pmos, 1.5 um by 0.5 um, with its gate pg on a tap of the rppd: 29 um of 1 um
rppd from pt to pg and 15 um from pg to ground. Its current runs 0.81 to 1.17 times the rule over
the corners, and the drop from pt to pg (0.37 V at tt) grows with it, so pt moves 0.21 V from
ss_hot to ff_cold. XMP1 stays saturated (vds 0.59 to 0.67 V against vdss 0.42 to 0.54 V). We chose
the two lengths and the width from operating points of the block alone, then checked them with the
benches below.

Operating points with every block on vbn at the rule (scratch, the decks of the loop margins):

| Corner | pt | Pin (XM1's drain) | PI input mirror drain | vbn, v1.1 | vbn, now |
|---|---|---|---|---|---|
| tt | 0.5634 V | 0.5673 V | 0.5623 V | 0.5639 V | 0.5639 V |
| ss_hot | 0.4656 V | 0.4701 V | 0.4795 V | 0.6079 V | 0.6087 V |
| ff_cold | 0.6712 V | 0.6749 V | 0.6549 V | 0.5228 V | 0.5222 V |

The pin sits about 4 mV above pt, the amplifier's own offset. The amplifier's tail XMP2 has its
gate on pt and carries 10.6 uA at tt, ss_hot and ff_cold. Its drain sits 0.16 to 0.19 V under vdd,
below the model's vdss, which costs only common-mode rejection, since both inputs stay at pt.

The block draws 60 uA at tt and 76 uA at ff_cold from vdd besides the pin's current, against 0.2 mA
in the plan.

### Compensation

The compensation stays a Miller capacitor from the pin to vbn, across XM1. The blocks load vbn with
about 2.3 pF, which we found by matching the loop with every block against lumped loads (44° with
every block, 45° with 2 pF and 40° with 4 pF, at tt with the old 0.5 pF). That load sets the
non-dominant pole near gm of XM1 over 2.3 pF. The capacitor grew to 0.73 pF (22 um square) and
gained 6.3 kohm of rppd (24 um by 1 um) in series, whose zero sits under that pole. Among 0.5, 0.73
and 1 pF with 0.2 to 8 kohm, this pair gave 68 to 76° at all four corners against a 2.3 pF load
(first target) and
kept the crossover between 10 and 20 MHz.

### Start-up device

The weak start-up device XMS (gate on the pin, source on vbn) stays. We first left it out, and the
bias bench's operating point then failed at tt: at one of its twelve points gmin stepping, source
stepping and the transient operating point all gave up. With XMS the same points solve by dynamic
gmin stepping. In operation its gate sits at most 0.17 V above its source (ff_cold, 0.9 times the
rule), where it carries 2.7 nA and has 0.1 uS against 0.39 mS in XM1. The path it adds from the pin
to vbn is negative and 3800 times weaker than XM1's.

## Loop margins

Broken at XMP3's gate with an inductor of 1 TH from the pin and 1 kF from an AC source, T =
-v(iref)/v(gate), 40 points a decade from 10 Hz to 10 GHz. Every block of the bias bench is on vbn
(CTLE extracted at code 0, LA, offset DAC, both PIs, three clock buffers, controls as in the bias
bench's first point), and the reference is the bench's, at 0.9, 1 and 1.1 times the rule. The pin
loses XMP3's gate capacitance in these decks, a few tens of fF beside the 0.73 pF. Scratch runs at
commit 7bf4188, where ss_cold is ss at 1.14 V and -20 C.

| Corner | Reference | DC loop gain | Crossover | Phase margin | Gain margin |
|---|---|---|---|---|---|
| tt | 0.9 | 58.3 dB at 0° | 14.0 MHz | 66.8° | 44.0 dB at 524 MHz |
| tt | 1.0 | 58.2 dB at 0° | 14.2 MHz | 68.5° | 43.4 dB at 532 MHz |
| tt | 1.1 | 58.1 dB at 0° | 14.3 MHz | 69.9° | 42.8 dB at 539 MHz |
| ss_hot | 0.9 | 55.4 dB at 0° | 10.9 MHz | 66.7° | 46.1 dB at 455 MHz |
| ss_hot | 1.0 | 55.0 dB at 0° | 11.0 MHz | 68.5° | 45.5 dB at 466 MHz |
| ss_hot | 1.1 | 54.6 dB at 0° | 11.1 MHz | 70.0° | 45.0 dB at 476 MHz |
| ff_cold | 0.9 | 53.9 dB at 0° | 17.5 MHz | 66.0° | 42.5 dB at 584 MHz |
| ff_cold | 1.0 | 56.2 dB at 0° | 17.7 MHz | 67.6° | 41.9 dB at 593 MHz |
| ff_cold | 1.1 | 57.7 dB at 0° | 17.9 MHz | 69.1° | 41.4 dB at 600 MHz |
| ss_cold | 0.9 | 58.7 dB at 0° | 11.4 MHz | 74.1° | 43.2 dB at 498 MHz |
| ss_cold | 1.0 | 58.5 dB at 0° | 11.5 MHz | 75.6° | 42.6 dB at 504 MHz |
| ss_cold | 1.1 | 58.4 dB at 0° | 11.6 MHz | 76.9° | 42.1 dB at 509 MHz |

The least margin is 66.0° at ff_cold and 0.9 times the rule. The first target gave 64.5 to 76.2°
in the same decks. The loops bench breaks the same gate.

## Start-up

Scratch transients of the same decks ramp vdd from 0 V at 1 us to its corner value at 11 us and run
to 25 us, with no nodeset and no initial condition. The reference is a bandgap voltage that follows
the supply up to its value at the ramp's end, over the bench's rppd, copied by an nmos mirror into a
pmos mirror of two 32 um by 1 um devices. That mirror gives 46.9 uA at 1.0 V of its 50.2 uA at
0.5 V (tt, 1.2 V), so its compliance ends about 0.2 V below vdd. The clocks' common mode and every
control at 1 follow the supply.

At all four corners and all three reference factors, vbn, the pin, pt and the gate lines of every
block (CTLE vtail, LA vtail and vtailfb, offset DAC cells, PI shaper and cells, clock buffer) are
within 1 mV of their DC values when the ramp ends, vbn overshoots by 0.1 mV at most, and at 21 us
every one of them agrees with the DC operating point within 0.6 uV. vbn ends at 0.5606 to 0.6312 V
over the twelve runs, and each run took 20 to 26 s.

The startup bench of the start-up note, run on this block with `signoff sim signoff/wolim.toml
startup --corner CORNER` at commit 7bf4188:

| Corner | At 0.9 | At 1.0 | At 1.1 | tail_error_pct | vbn at 1.0 | CPU-s |
|---|---|---|---|---|---|---|
| tt | xpid.xmit +3.59 % | xpid.xmit +2.06 % | xbufd.xmtb -3.07 % | 3.59 % | 0.5640 V | 30.3 |
| ss_hot | xpid.xmit +3.11 % | xbufd.xmtb -3.02 % | xbufd.xmtb -4.74 % | 4.74 % | 0.6095 V | 31.5 |
| ff_cold | xpid.xmit +4.47 % | xpid.xmit +3.03 % | xla.xmt3 -2.60 % | 4.47 % | 0.5216 V | 32.7 |

The row holds at all three corners. The first target gave 3.62, 5.47 and 5.33 % in the same bench.
At ss_cold (`signoff sim benches/crossed.toml startup --corner ss_cold`, 26.3 CPU-s) vbn ends at
0.6100 V at the rule, and the worst tail is still the offset DAC's reference leg xosdac.xmrb, +22.56
to +29.55 % over the three factors, for the reason the start-up note gives (30.39 % on the old block
and 30.21 % on the first target).
The least headroom at 1.1 times the rule is still -22.0 mV at ss_hot (xla.xmt3), as the start-up
note found with the old block, and no row reads it.

## Bias bench

`signoff sim signoff/wolim.toml bias --corner CORNER` at commit 7bf4188, schematic blocks and the
extracted CTLE.

| Corner | tail_current | Worst tail | tail_headroom | Least margin | CPU-s |
|---|---|---|---|---|---|
| tt | 3.11 % | xla.xmu20 -3.11 % | 100.5 mV | xpid.xmit | 34.4 |
| ss_hot | 3.57 % | xla.xmu20 +3.57 % | 17.5 mV | xla.xmt3 | 65.8 |
| ff_cold | 3.18 % | xla.xmu20 -3.18 % | 140.5 mV | xpid.xmit | 33.7 |

The v1.1 block gave 3.32 % (xbufd.xmtb) and 19.2 mV at ss_hot in the same bench (52.5 CPU-s), and
the first target 3.09, 3.77 and 3.89 % with 21.3 mV at ss_hot. The least headroom at ss_hot fell by
1.7 mV because the LA's stage 3 tail now runs 1.8 % high there.

## Model bench

The servo and lane decks start from the bias block's own operating point with vbn held there. The
model bench runs the servo decks, and at tt on commit 7bf4188 (`signoff sim signoff/wolim.toml model
--corner tt`, 556 CPU-s) it held every row: bring-up ready with codes 5, 2, 31 and 19, cdr log10 BER
-93.57, jtol log10 BER -25.24 at 5 MHz, offset DAC range 44.82 mV and largest step 1.967 mV. The
first target gave the same codes and figures within 0.1 in the log10 BERs and 0.01 mV. At ss_hot
and ff_cold every row held as well:

| Corner | Codes (CTLE, fb, os, PI) | cdr log10 BER | jtol log10 BER | Offset DAC range, largest step | CPU-s |
|---|---|---|---|---|---|
| tt | 5, 2, 31, 19 | -93.57 | -25.24 | 44.82 mV, 1.967 mV | 556 |
| ss_hot | 6, 2, 31, 15 | -103.95 | -36.83 | 45.73 mV, 1.978 mV | 504 |
| ff_cold | 6, 0, 31, 5 | -106.79 | -27.60 | 43.56 mV, 1.957 mV | 543 |

The lane bench, whose lane deck starts the same way, held every row at ss_hot on commit 7bf4188
(`signoff sim signoff/wolim.toml lane --corner ss_hot`, 1037 CPU-s): 0 errors in 136 bits, eye at
the LA output 1417.9 mV and 0.895 UI, model agreement 2.3 %, sample offset 0.002 UI, pairing errors
0 and 7.86 pJ/bit. It was not run at tt or ff_cold.
