# thr bench: the offset deck's time grid, and the span's dependence on it

**Seen.** The thr bench (python3 -m comet.thr, schematic) took 263 CPU-s at ss. Run one at a time,
its decks took:

| deck | CPU-s |
|---|---|
| offset (16 error slicers with their dac_thr7, 12 bisection steps) | 201 |
| span (3 error slicers, 15 steps) | 26 |
| pulse (comet.lane's pulse response) | 21 |
| dac (128 operating points) | 0.6 |

**Cause.** The offset deck has 7,336 circuit equations. Each bisection step is a 1.75 ns transient
of 376 points and about 1,100 Newton iterations, 23 s, more than half of it in device loading. KLU
(`.options klu`) was slower than the default solver and was stopped at 307 CPU-s.

**Fix.** The offset deck's transient steps by up to 10 ps (`tran 5p 1.75n 0 10p`), where the print
step of 5 ps set the largest step before. Its 16 balances against a 2.5 ps grid, ss:

| largest step | CPU-s | largest balance change against 2.5 ps | offset_sigma_mv | offset_max_mv |
|---|---|---|---|---|
| 2.5 ps | 339 | | 15.558 | 26.770 |
| 5 ps (before) | 201 | 0.22 mV | 15.474 | 26.697 |
| 10 ps (now) | 164 | 0.29 mV | 15.449 | 26.477 |

A balance moves by up to 0.22 mV from 5 to 10 ps, as much as the 5 ps grid's own balances differ from
the 2.5 ps grid's. The bisection resolves 0.073 mV. In signoff sim at ss, headroom_codes reads 10.411
against 10.392, and offset_mean_mv -2.055 against -2.037 mV. Every other figure is unchanged. The
bench took 173 CPU-s against 263, but the two runs were made at different loads, and the change's own
part is the 37 CPU-s of the offset deck.

**Seen, not changed: the span moves with the grid.** The span deck's balance at codes 0 and 127 is
not converged at 5 ps. Its largest step against span_mv at ss:

| largest step | 10 ps | 5 ps (committed) | 2.5 ps | 1.25 ps |
|---|---|---|---|---|
| span_mv | 328.6 | 325.9 | 332.9 | 334.2 |

The 5 ps figure is 8 mV (2.5 %) under the finest grid's. With the 1.25 ps span, headroom_codes at
ss would read 11.7 against 10.4. The link model's balance deck reads +-330 to +-335 mV at tt against
the bench's +-315.6 mV (pending thr_span_methods). This grid error, measured at ss only, is in the same
direction and may be a part of it. The span deck was left at 5 ps because a finer grid moves a row's
figure. A 2.5 ps span deck would cost about 15 CPU-s more a corner.
