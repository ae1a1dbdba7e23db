* ledger-farad arc deck: {title}
* An ideal ramp (10-90 % time = slew, full ramp = slew / 0.8) at the pin, the side inputs held
* at their state, every output loaded by cl. Each analysis changes only .param values, by
* alterparam then reset, and echoes what it simulated and its last time point.
{setup}
.include {netlist}
* rshunt: 1 Tohm from every node to ground. BSIM-CMG's thermal node carries no conductance
* with self-heating off, and ngspice's first operating-point matrix is then singular; 0.7 pA
* at 0.7 V moves no measured delay.
.options rshunt=1e12
.param slew=10p cl=1f
vdd n_vdd 0 'vdd'
vss n_vss 0 0
vin n_{pin} 0 pulse({v_start} {v_end} {td} 'slew/{span}' 'slew/{span}' 1 2)
{side_sources}
xdut {ports} {cell}
{loads}
.control
set num_threads=1
option noinit
{analyses}
.endc
.end
