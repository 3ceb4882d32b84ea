* esd_clamp, behavioural view: the two drain diodes and their capacitance, nothing more.
* Same ports as blocks/esd_clamp.spice.
.subckt esd_clamp pad vdd vss
* diode to vdd (PMOS drain in its n-well) and from vss (ggNMOS drain), ideal junctions
Dp pad vdd desd_b
Dn vss pad desd_b
* junction capacitance budget of the architecture: 22 fF + 28 fF at tt
Cj pad vss 50f
.model desd_b d(is=1e-15 n=1.0 rs=1)
.ends esd_clamp
