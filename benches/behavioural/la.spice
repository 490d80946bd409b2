* la stand-in: three limiting stages with a 3 GHz pole each
.subckt la inp inn outp outn fb0 fb1 osp osn vbn vdd vss
b1 vss s1 i = 4m * tanh((v(inp) - v(inn)) / 0.08)
r1 s1 vss 1k
c1 s1 vss 53f
b2 vss s2 i = 4m * tanh(v(s1) / 0.4)
r2 s2 vss 1k
c2 s2 vss 53f
b3 vss s3 i = 0.3m * tanh(v(s2) / 0.4)
r3 s3 vss 1k
c3 s3 vss 53f
bop outp vss v = 0.85 + 0.5 * v(s3)
bon outn vss v = 0.85 - 0.5 * v(s3)
rosp osp vss 1g
rosn osn vss 1g
.ends la
