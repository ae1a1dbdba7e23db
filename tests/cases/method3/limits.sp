* Cells at the ends of method 3's span [0, 8 fF]. Each holds one plain capacitor at A. The
* smallest capacitor of the driver's delay curve is 8 fF / 2^15 = 0.244 aF, the width the
* bisection leaves.
* Inside: CAPCELL_7P5 (7.5 fF, below the upper end), CAPCELL_1AF (1e-18 F, four times the
* smallest capacitor of the curve).
* Past the ends: CAPCELL_8P5 (8.5 fF, above the upper end); CAPCELL_1E21 (1e-21 F, below the
* smallest capacitor of the curve); CAPCELL_NEG (-0.01 fF: the driver into it is faster than
* into no capacitor at all).
.subckt CAPCELL_7P5 VSS VDD A Y
c1 A VSS 7.5f
ry Y VSS 1k
.ends CAPCELL_7P5
.subckt CAPCELL_1AF VSS VDD A Y
c1 A VSS 1e-18
ry Y VSS 1k
.ends CAPCELL_1AF
.subckt CAPCELL_8P5 VSS VDD A Y
c1 A VSS 8.5f
ry Y VSS 1k
.ends CAPCELL_8P5
.subckt CAPCELL_1E21 VSS VDD A Y
c1 A VSS 1e-21
ry Y VSS 1k
.ends CAPCELL_1E21
.subckt CAPCELL_NEG VSS VDD A Y
c1 A VSS -0.01f
ry Y VSS 1k
.ends CAPCELL_NEG
