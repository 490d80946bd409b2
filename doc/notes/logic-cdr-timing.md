# CDR stage too slow for clk_125 at the slow corner

The first RTL put the gearbox's 16-bit word on the clk_word edge where clk_125 falls and did the
votes, the phase sum and the interpolator decode behind it in series. A pre-layout check
(Yosys with abc at 8 ns on the kit's slow 1.08 V 125 C Liberty, then OpenSTA with ideal clocks and
no buffering) gave -6.7 ns on that path. It had only half a clk_125 period, because the word was
launched by clk_word at the falling edge of clk_125, and the vote counts were written as loops
that synthesise as chains of 16 adders.

Fix: the gearbox registers the pair on clk_125, so the CDR stage gets the whole 8 ns, and the
early and late counts are adder trees. The three possible next phases and their decodes are
formed beside the vote, which then only selects one. The lock detector and the checker's error
counter take their inputs one update late, and training registers the size of its tied set. The
same check now gives +1.1 ns worst (the checker's sync path), +2.2 ns into the phase register
and +1.6 ns into the interpolator outputs. A dout change now reaches the interpolator pins in at
most 3 clk_125 cycles instead of 2 (logic bench, loop_latency case). The stock flow with its
buffering, wires and derate is still to be run.
