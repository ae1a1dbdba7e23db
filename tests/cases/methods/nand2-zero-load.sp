* NAND2xp33_ASAP7_75t_R with a 0 F capacitor from Y to ground, the element that the cv deck of the
* first methods put on an unloaded output. With dynamic gmin stepping ngspice gave it an operating
* point with nodes of 4e41 V at a pin bias of 0.321875 V with B = 1. The deck includes the cell's
* rewritten netlist before this file.
.subckt NAND2_ZERO_LOAD VSS VDD A B Y
xcell VSS VDD A B Y NAND2xp33_ASAP7_75t_R
cy Y 0 0
.ends
