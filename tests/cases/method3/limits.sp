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
* below the smallest rung of the driver's delay curve, 8 fF / 2^15 = 0.244 aF
.subckt CAPCELL_1E21 VSS VDD A Y
c1 A VSS 1e-21
ry Y VSS 1k
.ends CAPCELL_1E21
* the driver into it is faster than into no capacitor at all
.subckt CAPCELL_NEG VSS VDD A Y
c1 A VSS -0.01f
ry Y VSS 1k
.ends CAPCELL_NEG
