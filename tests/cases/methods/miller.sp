* a Miller capacitor from A to Y, with Y driven to VDD - V(A) through 1 kohm
.subckt MILLER VSS VDD A Y
cm A Y 0.5f
e1 m VSS VDD A 1
rm m Y 1k
.ends MILLER
