# Clock path: random jitter and edge-to-edge memory

## How it is measured

The clock jitter bench (benches/clk_jitter.sp, post-processed by benches/clk_jitter_post.py) drives
the pi from the I/Q generator through 50 ohm, as the lane does, with clkbuf, the lane's wires, the
four slicer latches and the deserialisers' and divider's clock-pin inverters behind it. The code is
held at 0.

An operating point of a clock chain has its inverters at the rails, where `.noise` says nothing about
jitter (design review X3). So each stage gets its own noise run, with that stage held at its crossing:

- the pi, at the operating point where the I/Q sources sit at the I zero crossing (the pi's output,
  read at the limiter's input after the coupling capacitors);
- limiter stages A and B, and stage 1, with the nodes that drive them held at their operating-point
  level through 1 mohm (the AC-coupled limiter sits balanced there, and stage 1 at its trip point);
- stages 2, 3 and the driver, with their inputs held where a DC sweep puts their outputs at vdd/2.

The holding source keeps the stages ahead from adding their noise, so each run reads one stage's own
noise at its output, differential, integrated from 1 MHz (the loop tracks below) to 100 GHz. No KLU
is used in this deck, since KLU breaks `.noise`. Each figure is divided by that stage's differential
slope at its crossing on the edge that makes ck0 rise, averaged over the transient's 200 edges. The
jitters are summed in quadrature.

The transient then puts one seeded trrandom source on each stage, a current between its two
outputs. Each source's gain comes from its own noise run: the output noise referred back to that
current gives the transfer, and the gain gives the same integrated noise with the source's 40 ps
hold spectrum. ck0's rising crossings after 20 ns (200 of them) give the standard deviation.

## Results

Clock jitter bench at ss, schematic, seed 22 (`signoff sim` of the bench; the noise and slope
columns are printed with `-v` from a scratch run of the same deck 2 ns shorter, whose jitter column
agrees to the digits shown):

| stage | noise (mV rms) | slope (mV/ps) | jitter (ps rms) |
|---|---|---|---|
| pi, at the limiter's input | 0.83 | 2.43 | 0.34 |
| limiter stage A | 2.08 | 4.92 | 0.42 |
| limiter stage B | 1.64 | 3.84 | 0.43 |
| stage 1 | 3.49 | 14.3 | 0.24 |
| stage 2 | 4.64 | 38.4 | 0.12 |
| stage 3 and its cross-coupling | 1.23 | 41.4 | 0.03 |
| driver and its cross-coupling | 1.13 | 33.8 | 0.03 |
| sum in quadrature | | | 0.74 |

The transient gives 0.81 ps rms over 202 ck0 edges (0.75 ps over 201 in the scratch run), and the
scratch run with every source at zero gain gives 0.03 ps. The two methods agree within the scatter
of 200 edges, and both are well within the 5 ps rms that the timing budget allows the clock path.
The run costs 426 CPU-s at ss with signoff sim at a load of 7 to 8, against 181 for the pi bench's
ss run at the same time.

The bench was run once at tt and ff as well (signoff sim, schematic, seed 22). The sum of the stages
and the transient give 0.54 and 0.60 ps at tt, and 0.43 and 0.40 ps at ff. The slow corner is the
worst, so the two rows are judged there.

Stages 3 and the driver are read at the symmetric point of their back-to-back inverters, where the
differential mode has a negative conductance. `.noise` takes only the magnitude of the impedance, so
these two rows hold the noise of a latch that regenerates at its own rate. They are small beside the
limiter's rows either way.

## Edge-to-edge memory

Stage B is still slow (tau about 0.36 ns against a 0.5 ns half-period), so each edge keeps part of
the last one's error. Two runs show how much at ss:

- In the pi bench (ss, schematic), the ck0 and ck180 edges that follow a code step (about 15.6 ps)
  sit 2.2 ps early on average (3.4 ps at most) when they leave 550 to 800 ps after the code's switch,
  1.3 ps early (2.0 at most) from 800 to 1050 ps, and within 1.1 ps of their settled place after that.
  This is the pi's own settling and clkbuf's memory together.
- In the clock jitter bench, the errors of consecutive ck0 edges correlate by 0.12.

Stage B keeps its time constant, since it is what removes the pi's amplitude dip from the phase
(clkbuf_delay_spread), and its memory costs at most a few ps on the first edges after a code step.
