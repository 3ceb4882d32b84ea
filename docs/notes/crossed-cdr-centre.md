# Crossed corners: the settled phase off centre

`make crossed` ran the model bench at each crossing (detector bias -1/2, CTLE 12/12). It read these
settled phases less the best-eye phase, against the +-20 ps of cdr_centre:

| crossing | settled phase less best |
|---|---|
| ss -40 C | +25.5 ps |
| ff 125 C, 1.71 V | -61.9 ps |
| tt, passives high | -17.1 ps |
| tt, passives low | -69.2 ps |
| ss, passives low | +9.3 ps |
| ff, passives high | +12.3 ps |

The error rate held at 23.4 decades or more at every crossing. The cause is the same as at the
sign-off corners (docs/notes/cdr-centre-bias.md): one detector bias cannot centre a lock point whose
offset from the best-eye phase moves this much with process, temperature and the passives. The
refinement that seeks the largest eye is not built (pending crossed_cdr_centre).

## After the benches were driven as in the lane

`make crossed` of 349ecb5 (parameter sets measured with the lane's clock nets and loads, ctle2 with
cascodes) reads +57.6 ps at ss -40 C, -53.5 ps at ff 125 C 1.71 V, +37.2 ps at tt with passives high,
+9.8 ps at tt with passives low, +11.2 ps at ss with passives low and -51.5 ps at ff with passives
high. The error rate holds at 24.5 decades or more. The spread is as wide as before, so the cause
stands: the lock point has to be trained for the part.
