* ctle stand-in: termination, one zero and one pole, 0.85 V output common mode
.subckt ctle inp inn outp outn ctle0 ctle1 ctle2 ctle3 ctle4 ctle5 cal vbn vdd vss
rtp inp vcm 50
rtn inn vcm 50
vvcm vcm vss 0.8
* boost network: series r1 || c1, shunt r2; dc gain r2 / (r1 + r2)
ein d vss inp inn 1
r1 d z 1.5k
c1 d z 0.3p
r2 z vss 1k
cz z vss 30f
bop outp vss v = 0.85 + 0.5 * v(z)
bon outn vss v = 0.85 - 0.5 * v(z)
.ends ctle
