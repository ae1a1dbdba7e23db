* a 1 fF capacitor in parallel with 1 Gohm from A to VSS, which draws 0.7 nA at VDD
.subckt LEAKY_1F VSS VDD A Y
c1 A VSS 1f
r1 A VSS 1g
ry Y VSS 1k
.ends LEAKY_1F
