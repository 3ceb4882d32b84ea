* rx_term, behavioural view: ideal 2 x 50 ohm to a centre tap held at 2/3 vdd.
.subckt rx_term inp inn vdd vss
R1 inp ct 50
R2 inn ct 50
* vcm divider (36 kohm + 72 kohm, 17 uA at tt) and its decoupling
Rtop vdd ct 36k
Rbot ct vss 72k
Cct ct vss 20p
.ends rx_term
