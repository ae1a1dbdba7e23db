* two INVx1_ASAP7_75t_R in a row, A to M to Y, with M a port so that a held run can clamp it;
* the deck's netlist holds the inverter's rewritten subcircuit beside this one
.subckt INVPAIR VSS VDD A Y M
x1 VSS VDD A M INVx1_ASAP7_75t_R
x2 VSS VDD M Y INVx1_ASAP7_75t_R
.ends INVPAIR
