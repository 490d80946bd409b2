* pi stand-in: weighted sum of the signed I and Q clocks, then a soft limiter
.subckt pi ip in qp qn sgn_i sgn_q t0 t1 t2 t3 t4 t5 t6 t7 outp outn vbn vdd vss
bwq wq vss v = (v(t0) + v(t1) + v(t2) + v(t3) + v(t4) + v(t5) + v(t6) + v(t7)) / (8 * v(vdd))
bsi si vss v = 2 * v(sgn_i) / v(vdd) - 1
bsq sq vss v = 2 * v(sgn_q) / v(vdd) - 1
* slow the inputs to near sinusoids
bi ia vss v = v(ip) - v(in)
ri ia ib 1k
ci ib vss 0.12p
bq qa vss v = v(qp) - v(qn)
rq qa qb 1k
cq qb vss 0.12p
bsum s vss v = tanh(((1 - v(wq)) * v(si) * v(ib) + v(wq) * v(sq) * v(qb)) / 0.05)
bop outp vss v = 0.9 + 0.2 * v(s)
bon outn vss v = 0.9 - 0.2 * v(s)
.ends pi
