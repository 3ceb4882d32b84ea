# Lane bench: the first cut of its decks cost too much to run at three corners

**Seen.** With the deserialisers and the divider on transistors (the rest behavioural), the lane
bench's clock-path deck (64 codes x 3 periods, the whole rx_lane loaded) ran for more than 8 minutes
of one core at tt and held 1.3 GB; a 20 ns slice of it took 40 s, about 29 ms a time step for some 700
transistors. The pulse decks spent a third of their time waiting for the channel's 9.7 ns delay.

**Cause.** Three things: every node of the deck was kept in memory (no `save` list); `tran 5p` sets the
largest step to 5 ps, so quiet stretches still took a step every 5 ps; and the clock table measured
every code, although the lane needs the code near one phase only.

**Fix.** Each deck saves only the vectors it writes; the largest step is 20 ps (edges still take
small ones by truncation error; a deser4 test at tt moved by under 2 ps against a 5 ps step); the Tx
idles 2 ns instead of 8; the clock table measures the four quadrant codes, then the 13 codes around
the first guess, two periods each (the pi bench measures all 64); the pulse responses run two at a
time. The whole transistor lane then took about 17 minutes of one core at tt and at ss.
