* rx_term: 100 ohm differential input termination of comet-rx, centre tap held at vcm.
* Each 50 ohm leg is four res_high_po heads in parallel: one head alone is 59 ohm at w = 5.73 um,
* so a single resistor cannot reach 50 ohm; four in parallel put 14.7 ohm of head and 34.5 ohm of
* body in each leg. The poly body runs +14 % at the high corner and +6 % at 125 C, the heads +12.5 %,
* so the nominal is set low (98.4 ohm) to centre the spread: ss 116.2, ff 83.0 ohm differential
* (+16 % / -17 %, within the 20 % of the return-loss budget). Figures: scratch op runs of one leg
* at tt, ss, ff (frontend scratch runs).
* Body capacitance of a leg (poly over field, p2ps): 5.2 / 6.2 / 4.2 fF at the pad at tt / ss / ff
* (pad bench, c_term_ff).
*
* The centre tap vcm sits at 2/3 of vdd (1.20 V at tt, block interfaces) from a res_high_po divider
* of 16 k + 32 k: 37.5 uA at tt, 47 uA at ff (resistors low, 1.89 V), inside the 50 uA budget.
* The MIM capacitor holds the tap against common-mode current: 5 pF with the divider's 10.7 k
* Thevenin resistance is a 53 ns corner, far below the 2 GBd spectrum.
.subckt rx_term inp inn vdd vss
* legs: 4 x (w 5.73, l 2.19) = 49.2 ohm at tt, each
Xlp inp vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.19 m=4 mult=4
Xln inn vcm vss sky130_fd_pr__res_high_po w=5.73 l=2.19 m=4 mult=4
* divider: w 1 um (about 300 ohm of head, 2 % of the total), 49 and 98 squares
Xdt vdd vcm vss sky130_fd_pr__res_high_po w=1 l=49
Xdb vcm vss vss sky130_fd_pr__res_high_po w=1 l=98
* tap capacitor: 50 x 50 um MIM, 5.0 pF at tt
Xcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends rx_term
