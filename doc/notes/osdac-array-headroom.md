# Offset DAC array headroom

## What failed

The first DAC gave a full scale of 0.46 mA at ss_hot and 0.93 mA at ff_cold, its total moved by 17 %
across the CTLE codes, and its smallest step at ss_hot fell to zero (DAC currents for all 64 codes and
7 CTLE codes, amplifier as load, all three corners).

## Cause

The reference PMOS diode (w = 2 um, l = 1 um) needed 0.84 V at 20 uA, which left the leg devices
below 0.3 V, in triode at ss_hot. The steering switches were sized by hand (0.3 um for the lsb, 4 um
for the msb), so the msb ran at 57 uA/um and the lsb at 23 uA/um, and the cells saw different drain
voltages.

## Fix

The PMOS mirrors are w = 8 um, l = 2 um (0.7 V at 20 uA), every switch is a multiple of one 0.15 um
device, and the cells are w = 4 um, l = 2 um. Steps are now equal within 0.01 mV at every corner and
CTLE code, and the total moves by 4 % across CTLE codes.
