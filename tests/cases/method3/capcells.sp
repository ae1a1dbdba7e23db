* Y is tied to VSS through 1 kohm so that the output port has an element; VDD is a port only.
.subckt CAPCELL_0P3 VSS VDD A Y
c1 A VSS 0.3f
ry Y VSS 1k
.ends CAPCELL_0P3
.subckt CAPCELL_0P9 VSS VDD A Y
c1 A VSS 0.9f
ry Y VSS 1k
.ends CAPCELL_0P9
