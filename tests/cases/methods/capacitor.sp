* a plain 1 fF capacitor from A to VSS
.subckt CAPACITOR_1F VSS VDD A Y
c1 A VSS 1f
ry Y VSS 1k
.ends CAPACITOR_1F
