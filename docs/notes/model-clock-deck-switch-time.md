# Model clock deck: a code read as the one before it

## What was seen

With clkbuf's limiting stage in, the link model's clock table stepped back by 0.3 to 0.9 ps at
the second code of every quadrant (codes 1 to 2, 17 to 18, 33 to 34, 49 to 50), and the next step
was about twice the usual size. The model bench printed clock_min_step_ps = -0.84 ps at tt and
-0.87 ps at ss. The pi bench, which holds four periods a code, showed no such step.

## Cause

The deck holds most codes for one period and placed each code's ck0 edge 0.3 ns after the code's
switch. clkbuf's delay from the pi's output crossing to ck0 grew by about 100 ps with the limiter,
to more than 0.3 ns. The pi crossing behind that ck0 edge therefore came before the switch and
belonged to the previous code. Only codes held one period showed it. Holding the codes after a
sign flip longer (6, 4 and 2 periods) only moved the step to the first one-period code.

## Fix

The ck0 edge is now placed 0.55 ns after the switch, and both edge windows are centred on that
placement. The pi crossing behind ck0 then falls about 0.15 ns after the switch, and the one behind
ck180 about 0.35 ns before the next switch. With the same holds the deck's steps at tt run from
11.7 to 19.5 ps, all positive.
