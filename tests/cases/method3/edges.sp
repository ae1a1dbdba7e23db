* n falls from VDD to 0 as A rises through VDD/2 (a logistic step 10 mV wide, from the deck's
* `vdd`), so A's rising edge moves C2's far side by -VDD and draws (C1 + 2 C2) VDD.
.subckt EDGECELL_RISE VSS VDD A Y
c1 A VSS 0.3f
c2 A n 0.2f
b1 n VSS V = vdd*(1 - 1/(1 + exp(-(v(A, VSS) - vdd/2)/0.01)))
ry Y VSS 1k
.ends EDGECELL_RISE
* n tied to VSS: (C1 + C2) VDD on either edge
.subckt EDGECELL_FALL VSS VDD A Y
c1 A VSS 0.3f
c2 A n 0.2f
vn n VSS 0
ry Y VSS 1k
.ends EDGECELL_FALL
