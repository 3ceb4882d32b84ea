# ctle: the first degeneration gave too little high-frequency gain and boost

**Failure.** The first cut of ctle1 (high-frequency branch Rhf = res_high_po w 1 um, l 1.5 um, about 790
ohm, in series with a 10 x 10 um MIM of 200 fF; fixed Rs0 w 1, l 5.6) reached only 6.5 dB of boost at 1
GHz over DC at code 15 (tt; 6.6 dB ss, 5.8 dB ff) with the 1 GHz gain at -0.8 dB (tt). Two such stages
give about 12.5 dB at ss, on the limit with nothing for the design's 15 dB (frontend scratch AC run of
ctle1 alone into 30 fF a side, schematic).

**Cause.** Rs || Rhf left about 600 ohm of degeneration at 1 GHz against gm = 4.8 mS, so the stage sat
at gm*RD / (1 + gm*Z/2) = 0.9 in the band where the channel needs gain, and the 200 fF let the zero-to-
pole span close before 1 GHz.

**Fix.** Rhf down to 574 ohm (l 0.6 um) and Cs up to 346 fF (13 x 13 um), Rs0 up to 2.49 k (l 6.5 um):
the branch now flattens at 0.8 GHz and ctle1 gives 8.8 dB (tt), 8.7 dB (ss), 8.3 dB (ff) at code 15,
with the two stages 17.5 / 17.6 / 16.5 dB (ctle bench at tt / ss / ff, schematic). ctle2 was sized the
same way from the start.
