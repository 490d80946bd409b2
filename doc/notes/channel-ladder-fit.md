# Channel ladder fit

## Low-frequency loss short by 0.6 dB

The first ladder put the fitted R0 in the series branches only. Its loss from 10 MHz to 500 MHz
came out about 0.6 dB below the model's (1.50 dB against 0.90 dB at 10 MHz), found by comparing
the ladder's S21 from its ABCD matrices with the model's.

The ladder is kept matched by making every shunt branch the dual of its series branch
(R = Z0^2 G), and then its loss is the series impedance over Z0. Without the dual of R0 the DC
resistance gives only half of that. Each shunt branch now carries the conductance R0/Z0^2 as a
resistor, and the two curves now agree within 0.05 dB below 300 MHz.

## Lumped sections overstate the loss

With four sections fitted as if they were a smooth line, the netlist's loss at 1 GHz read
14.54 dB against the model's 14.26 dB, because each section holds more than one neper at
5 GHz. The generator now runs two more passes that add the lumped ladder's own error back to
the fitted target. Three sections then give 14.30 dB at 1 GHz and a pulse error of 0.37 %
(channel bench at tt, netlist against model).
