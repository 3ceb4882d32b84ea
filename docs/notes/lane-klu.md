# Lane decks: the KLU solver stopped at the first time step

**Seen.** With `option klu`, the lane bench's pulse-response deck (transistor ctle1/ctle2 and front
end, behavioural slicers, tt) stopped at t = 0.8 fs with "Timestep too small ... trouble with node
va0#branch", and the slicer decision-instant deck (behavioural slicer) with "trouble with node outp".
The same decks ran to the end with the default (SPARSE) solver.

**Cause.** Not found: the failure follows the solver alone (same deck, same models); KLU had been
chosen only for speed on the channel's ladder.

**Fix.** The lane's decks use the default solver. The channel's cost at the lane's 20 ps largest step
is small beside the transistors'.
