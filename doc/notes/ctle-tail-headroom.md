# CTLE tail headroom at ss_hot

## What failed

With the common-mode reference at 0.75 vdd, the CTLE drew 1.71 mA at ss_hot against 1.89 mA at tt.
Its input pair's sources sat at 0.28 V, which left the tails (vbn at 0.61 V) at the edge of
saturation, so each carried about 0.83 mA instead of 1 mA. The run that showed it was a schematic AC
run of the seven codes at ss_hot with a capacitive stand-in for the limiting amplifier.

## Cause

The pair's gate-source voltage at ss_hot is about 0.6 V with the body effect, so a 0.86 V common mode
is too low for a source-degenerated pair whose tails are plain mirror units.

## Fix

The reference moved to 0.8 vdd (0.96 V at tt, 0.91 V at ss_hot). The sources now sit at 0.38 V at tt
and 0.32 V at ss_hot, and the CTLE draws 1.93 mA at tt and 1.76 mA at ss_hot (ctle bench). At this
common mode an NMOS cal switch would see only 0.24 V of gate drive, so the series and shunt cal
switches are PMOS alone.
