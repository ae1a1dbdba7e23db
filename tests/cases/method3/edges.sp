* Edge-asymmetric cells for method 3 (architecture, section 6; DR-8): C1 from A to VSS and C2
* from A to a node n that steps from VDD to 0 only on A's rising edge. C1 = 0.3 fF, C2 = 0.2 fF.
* Rise run (EDGECELL_RISE): n follows a smooth step that falls from VDD to 0 as A crosses
* VDD/2 (logistic, 10 mV wide); on the rising edge the pin moves C2's far side by -VDD, so the
* charge is (C1 + 2 C2) VDD. `vdd` is the deck's parameter.
* Fall run (EDGECELL_FALL): n is tied to VSS, so it does not move on the falling edge; the
* charge is (C1 + C2) VDD.
.subckt EDGECELL_RISE VSS VDD A Y
c1 A VSS 0.3f
c2 A n 0.2f
b1 n VSS V = vdd*(1 - 1/(1 + exp(-(v(A, VSS) - vdd/2)/0.01)))
ry Y VSS 1k
.ends EDGECELL_RISE
.subckt EDGECELL_FALL VSS VDD A Y
c1 A VSS 0.3f
c2 A n 0.2f
vn n VSS 0
ry Y VSS 1k
.ends EDGECELL_FALL
