* bias stand-in: a resistor on the reference
.subckt bias iref vbn vdd vss
rref iref vss 10k
rvbn vbn iref 1
.ends bias
