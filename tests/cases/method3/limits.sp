* Cells just past the ends of method 3's bracket [0, 8 fF] (architecture, section 5.8).
* CAPCELL_8P5: a plain 8.5 fF capacitor at A, above the upper end.
* CAPCELL_1E21: a plain 1e-21 F capacitor at A, the lower end's neighbour.
* CAPCELL_NEG: a capacitor of -0.01 fF at A, below the lower end: the driver into it is faster
* than into no capacitor at all.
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
