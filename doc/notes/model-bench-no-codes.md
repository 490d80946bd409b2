# Model bench stopped when the bring-up found no codes

## What failed

Once the model bench took its codes from the logic's bring-up, the planted CTLE MIM fault (the
degeneration capacitor ten times too small) no longer gave a failing cdr_ber figure. On a copy with
the fault's patch, `signoff sim signoff/wolim.toml model --corner ss_hot` at commit fbbcbf0 printed
ready = 0 and stopped with "the bring-up did not reach ready (cause 9)", so the rows cdr_ber and
jtol_ber were not measured. A bench that stops is no catch for a planted fault.

## Cause

Without the CTLE's boost the training finds no pair with few enough errors, and the sequencer ends in
its error state. The bench handed the refusal of the hand-off straight to its exit code, as the lane
bench does, because there it has no transistor run to make.

## Fix

A lane that the logic can't bring up carries no data. When the hand-off is refused (not ready, a code
out of range, a drifting phase), the model bench prints the reason and a log10 BER of 0 for
cdr_log10_ber and jtol_log10_ber, and goes on to the offset DAC and block figures. A bring-up that
leaves no result at all still stops the bench. The same copy at commit 9566326 then printed ready = 0,
cdr_log10_ber = 0 and jtol_log10_ber = 0 at ss_hot, tt and ff_cold (cause 9 at ss_hot and ff_cold),
and both rows were missed with a value at every corner while osdac_range and osdac_step held. These
were `signoff sim` runs of the patched copy, not the fault phase of `signoff run`.
