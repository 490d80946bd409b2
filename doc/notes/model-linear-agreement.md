# Model against transistors before the limiter

## What failed

The specification's eye_agreement row compares the model with the transistors at the LA output, where
the design review found the eye at 98 % of the limiting swing (1463 of 1493 mV at tt). An error in the
linear chain hardly shows there. With the committed parameter sets and the bring-up's codes of the
v1.0 CI run, halving the model's CTLE transfer moves its LA-output eye from 1462.8 to 1301.2 mV at tt
(11.0 %), from 1413.5 to 1297.5 mV at ss_hot (8.2 %) and from 1527.8 to 1369.1 mV at ff_cold (10.4 %),
all inside the 20 % of that row. The linear signal before the limiter is what sets the model's inner
eye, its Q and its BER estimate, so the row could not see a factor of 2 in the figure that matters.

## Fix

A front-end bench compares the two on the linear signal at the LA input (the CTLE output), referred
to the pins by the CTLE's measured DC gain. Its transistor run holds the far end, the channel, the
pads, the extracted CTLE, the LA with its offset DAC and four clocked slicer loads. It sends the lane
bench's PRBS7 (seed 0x5A, 184 bits) at the bring-up's codes of the v1.0 CI run (CTLE, feedback and
offset codes 6, 1 and 31 at tt, 5, 0 and 31 at ss_hot, 6, 1 and 31 at ff_cold) and runs no bring-up.
The model's parameters come from the AC transfers of pads, CTLE and LA simulated in the same run, and
its pulse response at the LA input is convolved with the very bits that the transistors received. Both
eyes are measured over the same 148 UI, sorted by the bits sent. The project row linear_agreement
holds the difference of the eye heights within 20 % of the transistors' at every corner. The
specification's eye_agreement row stays as it was, and the lane bench prints the same comparison at
its trained codes from its own transistor run.

## Runs

Each corner was run alone with `signoff sim signoff/wolim.toml frontend`, schematic blocks with the
extracted CTLE, 184 bits simulated and 148 compared. Figures are referred to the pins.

| Corner | Transistors (mV) | Model (mV) | Agreement (%) | Rms difference at the centres (mV) | CPU (s) |
|---|---|---|---|---|---|
| tt | 233.35 | 232.78 | 0.2 | 1.28 | 102 |
| ss_hot | 243.58 | 244.46 | 0.4 | 2.38 | 137 |
| ff_cold | 202.17 | 200.77 | 0.7 | 1.04 | 125 |

The lane bench at tt (`signoff sim`, 1230 CPU-s on a shared machine) trained CTLE, feedback and offset
codes 6, 1 and 31 and received 136 bits without error. On the same transistor run it gives 233.39 mV
at the LA input against the model's 232.78 mV over 144 UI, an agreement of 0.3 % and a rms difference
of 1.19 mV. The lane bench was not run at ss_hot or ff_cold.

A planted model fault, which reads the CTLE's measured transfer at half its value, was applied to a
copy of the project and its front-end bench was run at tt (`signoff sim` on the copy, 111 CPU-s). The
model's eye fell to 116.39 mV against 233.35 mV on transistors, an agreement of 50.1 % with a rms
difference of 73.61 mV at the centres, and the row was missed. It is the project's fault
model_ctle_gain. Its CI run at ss_hot and ff_cold has not been made here.
