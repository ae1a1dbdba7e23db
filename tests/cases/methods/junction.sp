* a reverse-biased junction from VSS to A: C = cj0 / (1 - V/vj)^m with V = -V(A), fc*vj above every V
* The instance runs at tnom whatever the deck's .temp, so that cj0 and vj keep their values.
.subckt JUNCTION VSS VDD A Y
d1 VSS A djunction temp=27
ry Y VSS 1k
.model djunction d(is=1e-20 cjo=1f vj=0.8 m=0.5 fc=0.5 tt=0 tnom=27)
.ends JUNCTION
