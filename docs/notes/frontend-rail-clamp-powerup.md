# frontend: the rail clamp fired on a 10 us power-up ramp at ss

**Failure.** The first rail clamp had a 0.9 Mohm trigger resistor (res_high_po w 0.35, l 900 um) on 3.2
pF: tau = 2.9 / 3.8 / 2.2 us at tt / ss / ff. A 0 to 1.71 V supply ramp of 10 us at ss pulled the clamp
gate to 1.01 V and drew 138 mA through the clamp (frontend scratch transient of rail_clamp alone,
schematic); at tt and ff it drew 1.5 uA.

**Cause.** During a ramp the trigger node lags vdd by ramp rate x tau, 0.17 V/us x 3.8 us = 0.65 V at
ss, and the inverter (PMOS six times the NMOS, for a fast pull-up of the 3 pF clamp gate) trips high
when its input is only a few hundred mV below vdd. The first tau was sized far past the 1 us that the
architecture asks at the fast corner.

**Fix.** Trigger resistor 560 um (0.56 Mohm at tt): tau = 1.8 / 2.4 / 1.4 us, still >= 1 us at ff and
ten times the HBM decay. The same 10 us ramp at ss now draws 0.16 mA (gate 0.45 V); a 100 us ramp draws
under 0.2 uA. The clamp still holds vdd at 2.09 / 2.16 / 2.03 V under 1 A for 150 ns.
