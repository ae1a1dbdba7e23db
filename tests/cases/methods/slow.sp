* a 1 fF capacitor behind 100 kohm from A to VSS: the pin current decays with 100 ps after the ramp
.subckt SLOW_1F VSS VDD A Y
r1 A m 100k
c1 m VSS 1f
ry Y VSS 1k
.ends SLOW_1F
