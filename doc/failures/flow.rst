Design failures: logic flow
===========================

Detailed routing took 53 CPU-minutes
------------------------------------

At 60 % utilisation and a placement density of 0.72, the detailed router needed five passes (3097, 1488,
1277, 17 and 0 violations) and 53 CPU-minutes, and the whole flow about 64, nearly all of it on Metal2 where
every pin's via lands. One free site on each side of every cell (CELL_PAD_IN_SITES_*), 45 % utilisation,
a density of 0.65 and layer adjustments of 0.5, 0.35 and 0.2 on Metal2, Metal3 and Metal4 to Metal5 cut it to
21 minutes of routing and 28 of flow (the Logic flow note lists every variant).

Detailed routing rips up every net three times
----------------------------------------------

The router's first three passes each rip up and reroute every net, whatever the violations, so the route
costs at least three full passes and a clean first or second pass is the only way to stop early. With
layer adjustments of 0.7 and 0.5 on Metal2 and Metal3 and one free site in detailed placement, the four
passes took 326, 296, 213 and 72 s of CPU on one thread and left 1,432, 224, 137 and 0 violations, nearly all
of them Metal2 spacing and shorts beside pin vias. Adjustments of 0.85 and 0.6 and two free sites in
detailed placement left 1,290, 90, 69 and 0 violations, and the passes took 237, 241, 117 and 5 s (runs of
the flow at tt outside sign-off, one thread, extracted layout). The route still takes eight to ten
CPU-minutes, as the machine's load goes, of the flow's twelve to thirteen.

A lower placement density added violations
------------------------------------------

At a placement density of 0.55 instead of 0.65, with the former adjustments, the first two passes left 1,343
and 281 violations against 1,432 and 224, and the run was stopped. Holding back more of the lower layers
(0.9 on Metal2, 0.7 on Metal3 and 0.3 on Metal4 and Metal5) left 1,248, 138 and 85 violations and routed in
628 s against 646 s for 0.85 and 0.6, which is within the machine's spread, so 0.85 and 0.6 were kept.

Clock tree drew a third of the logic's power
--------------------------------------------

Left free, the tree builder used 242 sg13g2_buf_16, which drew 8.3 of the routed logic's 26.03 mW at
typical, against the row's 24 mW. CTS_BUF_LIST now holds buf_2, buf_4 and buf_8, and the logic draws
23.73 mW. At 35 % utilisation the larger die needed 377 clock buffers and drew 25.36 mW, so 45 % is the
least utilisation that meets the row. The goal of 24 mW for the loop and the logic together stays unmet,
because the flip-flops' clock pins alone draw 9.2 mW.

Assumed activity reads the power low
------------------------------------

The power step toggles every input but the clock 0.2 times a reference cycle. The prescaler state fm
toggles 3.33 times a cycle and div_clk twice, and with those rates the same routed design draws 23.99 mW.
The flow keeps the lower assumption, which the row's figure of 23.73 mW rests on, and the datasheet gives
both.
