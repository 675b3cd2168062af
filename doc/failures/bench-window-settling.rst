Frequency windows that had not settled
======================================

The first whole-macro runs measured from 2.5 or 3 ns after the operating point to 7 or 9 ns.
At tt the two halves of the lsb windows differed by up to 1.2 MHz, and at ss_cold the band
and pushing windows by 2.2 MHz, so the runs failed the 1 MHz rule. Cycle averages of the ss_cold
trim run at code 0 rose from 2.080 GHz at 3 ns to 2.092 GHz at 5 ns while the supply current
was still climbing, because the driver's coupling node charges from its operating-point level.
The command benches now measure from 5 to 12 ns with a 2 ps step, and the lsb deck from 4.5 to
11 ns with a 5 ps step. A 5 ps step reads about 11 MHz below a 2 ps step at 4.07 GHz, so it is
used only for the lsb steps, where the offset is common to adjacent codes.

The same runs first counted a cycle as full-swing only below 20% and above 80% of the supply.
The ring swings between its shared starved rails, 0.08 to 0.95 V at tt, code 0, V_CTL 0.5 V,
so the rule was set at 25% and 75%, which every cycle must still pass to drive the next stage.
