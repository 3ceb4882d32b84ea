# channel: the bench channel and transmitter of comet-rx

Bench parts, not IP: the far-end transmitter, the board (coupling caps and bond pads) and the
differential stripline between them. No devices, so the same at every corner.

```
bench_tx (1.0 Vppd, 50 ohm a side, 30 ps) - txp/txn: 100 fF - 100 nF - stripline - 100 fF - padp/padn
```

| file | what |
|---|---|
| `fit.py` | the line's per-unit-length targets, the ladder fit, the length solve; writes `stripline.spice` |
| `stripline.spice` | GENERATED: `.subckt stripline inp inn outp outn` (odd mode, each side to ground `0`) |
| `board.spice` | `.subckt board txp txn padp padn`: Tx bond pads, coupling caps, stripline, Rx bond pads (includes `stripline.spice`) |
| `bench_tx.spice` | `.subckt bench_tx txp txn txctl`: two VCVS of +-0.5 V per volt of `txctl`, 50 ohm a side |
| `bench_channel.spice` | bench: stripline Sdd21 (.ac on a 64 ns FFT grid) and single-UI pulse response (.tran) |
| `bench_board.spice` | bench: Sdd21 of the board beside the stripline, 10 MHz to 10 GHz |
| `sim.py` | runs the two benches; pulse response from Sdd21 by FFT |
| `plot.py` | `docs/plots/channel_loss.png` |
| `../comet/tx.py` | `prbs7(n, seed)` (x^7 + x^6 + 1) and `tx_pwl(bits, ...)`, the control waveform of `bench_tx` |

Regenerate with `python3 -m channel.fit` (or `make channel`), plot with `python3 -m channel.plot`, test
with `python3 -m pytest -q tests/test_channel.py` (about 20 s of CPU).

## The model

Per side, odd mode, per unit length (equations in `fit.py`):

- R(f) = Rdc + Rs sqrt(f): copper trace 100 x 17.5 um, Rdc = rho / (w t) = 9.83 ohm/m; Rs =
  sqrt(pi mu0 rho) / (2 (w + t)) x 1.4 (return in the two planes) x 1.2 (foil roughness) =
  1.863e-3 ohm/m/sqrt(Hz), 68.7 ohm/m at 1 GHz.
- G(f) = 2 pi f C tan_d, tan_d = 0.02; C = 133.4 pF/m and L = 333.6 nH/m (Z0 = 50 ohm, er = 4.0,
  6.67 ns/m), both referred to 1 GHz.
- Skin: R0 + 4 series R-L branches (R_k || L_k); dielectric: 4 shunt G-C branches (1/G_k in series with
  C_k). Corners and values come from a least-squares fit (NNLS inside, corners moved on log f) to R(f) and
  G(f), 10 MHz to 20 GHz, weighted in attenuation units (R / Z0^2 against G).

| fitted (per metre) | corner | value |
|---|---|---|
| skin 1..4: R_k | 8.90 MHz, 100 MHz, 793 MHz, 7.30 GHz | 9.45, 17.5, 49.3, 179 ohm |
| skin 1..4: L_k | | 169, 27.8, 9.89, 3.91 nH |
| dielectric 1..4: G_k | 36.3 MHz, 397 MHz, 2.71 GHz, 19.1 GHz | 1.16, 8.74, 52.9, 506 mS |
| dielectric 1..4: C_k | | 5.10, 3.50, 3.11, 4.22 pF |
| worst fit error | | skin 2.7 %, dielectric 2.0 % |
| internal L of the skin branches at 1 GHz | | 7.95 nH (taken off the external L: 325.6 nH) |
| branch C at 1 GHz | | 7.42 pF (taken off C: 126.0 pF at infinite frequency) |

Line: 1.4543 m, solved so that the ladder plus T line reads 14.00 dB at 1 GHz between 50 ohm a side
(bond pads excluded). Loss split at 1 GHz (low-loss form): DC 1.24 dB + skin 7.62 dB (conductor 63 %),
dielectric 5.19 dB (37 %). Total delay 9.702 ns at 1 GHz.

The ladder holds all of R and G but only 0.70 ns of the delay, in 55 L-sections (series, then shunt):
cutoff N / (pi td) = 25 GHz. The bulk delay, 9.002 ns, is a lossless `T` line (z0 = 50, rel=10) behind the
ladder. 1045 elements a side.

## Figures (which run)

| figure | value | run |
|---|---|---|
| stripline Sdd21 at 1 GHz | -14.000 dB | bench_channel.spice, ngspice .ac (tests/test_channel.py) |
| board Sdd21 at 1 GHz (bond pads and caps included) | -14.014 dB | bench_board.spice, ngspice .ac |
| pulse response peak, 1 UI of 0.5 V differential (1.0 Vppd Tx) | 200.0 mV, at 10.98 ns for a pulse at 1 ns | bench_channel.spice .tran, 5 ps steps |
| transient pulse against FFT of the ac Sdd21 | 0.05 % of the peak (limit 2 %) | tests/test_channel.py |
| CPU for the 64 ns pulse transient | 15 s | bench_channel.spice, one thread |

The pulse peak is 0.40 of the Tx pulse at a 50 ohm load; the architecture's 0.3 is at the pad with the
front end's load.

## Known deviations (fit.py's own ABCD evaluation, not ngspice)

Against the uniform distributed line of the same fitted R, L, G, C (its limit of an infinitely fine
ladder with all the delay inside):

| f | 10 MHz | 100 MHz | 500 MHz | 1 GHz | 2 GHz | 5 GHz | 10 GHz |
|---|---|---|---|---|---|---|---|
| ladder + T line (dB) | -1.79 | -3.72 | -8.95 | -14.00 | -22.32 | -45.14 | -84.16 |
| uniform line (dB) | -1.77 | -4.09 | -9.15 | -14.06 | -22.25 | -44.25 | -78.83 |

- Below 1 GHz the ladder reads up to 0.37 dB less loss (100 MHz): it carries the whole R over 0.7 ns of
  delay, so R / (w L) of the ladder is near 1 there and the line turns diffusive. More delay in the
  ladder would need proportionally more sections for the same cutoff.
- Above 3 GHz it reads more loss (0.9 dB at 5 GHz, 5.3 dB at 10 GHz, where the signal is 45 to 80 dB
  down): the sections' cutoff at 25 GHz.
- The target R(f) = Rdc + Rs sqrt(f) is itself crude below about 50 MHz (the skin depth there is more than
  half the foil), and the fitted skin branches carry their whole internal inductance at DC for the
  line (211 nH/m, 306 nH in all), more than a real trace.
- The coupling caps are ideal (no ESL); the two sides are uncoupled (no even mode, no crosstalk).
