# frontend: m alone does not scale the kit's mismatch

**Failure.** The first mismatch run of ctle1 -> ctle2 (code 15, tt, 10 copies) read offsets up to 63 mV
and 26 mV rms at the slicers, twice what the devices' areas predict (frontend scratch op run, schematic,
kit mismatch on).

**Cause.** The kit's device subcircuits divide each mismatch term by sqrt(w * l * mult), where mult is a
subcircuit parameter; ngspice's instance multiplier m copies the device but leaves mult at 1. A tail
written as m=42 drew one unit's threshold shift and applied it to all 42 units.

**Fix.** Every multiplied device in the front end and the CTLEs carries both, m=N mult=N (as the kit's
schematic symbols write them). A 20-copy run then read 13.9 mV rms, the figure the areas give, which led
to the fix of the load mismatch.
