* rx_pad stand-in: lumped pad and ESD capacitance
.subckt rx_pad pad vdd vss
cpad pad vss 200f
.ends rx_pad
