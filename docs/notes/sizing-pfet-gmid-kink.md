# sizing: pfet_01v8 gm/ID is not monotonic in |VGS|

**Failure.** The first cut of the gm/ID chart kept each sweep from |VGS| = vdd down to the first point
where gm/ID stopped rising, and demanded at least 10 grid points. pfet_01v8 L = 0.25 um at tt stopped
at 9 points (`python3 -m comet.sizing --header` tt header, `--only fets`): its gm/ID goes 15.78, 15.73,
15.76 /V at |VGS| = 0.70, 0.75, 0.80 V (2 mV sweep, read every 50 mV; VDS = -0.9 V; devices without source/drain geometry in that first cut), then rises again into weak inversion.

**Cause.** The model itself: every pfet_01v8 length has a small band where gm/ID steps back as |VGS|
rises, near the threshold (tt: 13.9 to 15.1 /V at L = 0.15 um, under 0.1 /V wide at the longer
lengths; ff: up to 2 /V wide). It is not noise from the sweep step.

**Fix.** Keep the whole branch from vdd down to the peak of gm/ID, and read each grid point at its first
crossing from strong inversion: ID/W and |VGS| then fall steadily along the grid. Each table lists its
kinks in a `# model kinks` line, so that a designer biasing inside such a band knows it has two or
three operating points with the same gm/ID.
