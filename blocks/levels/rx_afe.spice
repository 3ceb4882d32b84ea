* rx_afe: the analog front end of the lane, pad to slicer inputs.
* frontend (clamps, rail clamp, termination, wire loads) -> ctle1 -> ctle2. Codes MSB first:
* a3..a0 for ctle1, c3..c0 for ctle2; cal steers ctle2 to its dummy path for the slicers' trim;
* ib1, ib2 take the bench's 50 uA references.
.subckt rx_afe padp padn outp outn a3 a2 a1 a0 c3 c2 c1 c0 cal ib1 ib2 vdd vss
Xfe padp padn vdd vss frontend
Xc1 padp padn m1p m1n a3 a2 a1 a0 ib1 vdd vss ctle1
Xc2 m1p m1n outp outn c3 c2 c1 c0 cal ib2 vdd vss ctle2
* ctle1 to ctle2 (wire level, um)
Xwm1p m1p vss wire um=30
Xwm1n m1n vss wire um=30
.ends rx_afe
