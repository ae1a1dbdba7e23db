* Plain-capacitor cells for method 3's own tests (architecture, sections 5.8 and 6; DR-2).
* Ports as a kit cell's (VSS VDD A Y). Pin A carries one capacitor to VSS and nothing else;
* Y is tied to VSS through 1 kohm so that the output port has an element; VDD is a port only.
* Bisection on a plain capacitor must return it.
.subckt CAPCELL_0P3 VSS VDD A Y
c1 A VSS 0.3f
ry Y VSS 1k
.ends CAPCELL_0P3
.subckt CAPCELL_0P9 VSS VDD A Y
c1 A VSS 0.9f
ry Y VSS 1k
.ends CAPCELL_0P9
