* Receive pad with its ESD diodes
.subckt rx_pad pad vdd vss

* esd
XD1 vdd pad vss diodevdd_2kv
XD2 vdd pad vss diodevss_2kv
* kit 2 kV pair, 52 fF together at 0.6 to 0.9 V on the pad, any diode corner

* pad metal
C_pad pad vss 148f
* The kit's bondpad model is an empty placeholder, so the pad metal is an
* explicit capacitor. 148 fF brings the pin to 200 fF with the diodes.
.ends rx_pad
