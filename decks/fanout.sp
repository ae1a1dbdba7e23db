* ledger-farad fan-out deck: {title}
* One driver fed an ideal ramp (10-90 % time = slew, full ramp = slew / {span}) at n_in drives
* the input pins of {count} receivers on one net, n_fo; each receiver's output is loaded by cl.
* Each analysis changes only .param values (slew and the ramp's start and end levels), by
* alterparam then reset, and echoes what it simulated and its last time point.
{setup}
.include {netlist}
* rshunt: 1 Tohm from every node to ground. BSIM-CMG's thermal node carries no conductance
* with self-heating off, and ngspice's first operating-point matrix is then singular; 0.7 pA
* at 0.7 V moves no measured delay.
.options rshunt=1e12
.param slew=20p vstart=0 vend=0
vdd n_vdd 0 'vdd'
vss n_vss 0 0
vin n_in 0 pulse('vstart' 'vend' {td} 'slew/{span}' 'slew/{span}' 1 2)
{side_sources}
{driver}
{receivers}
{loads}
.control
set num_threads=1
option noinit
{analyses}
.endc
.end
