* ledger-farad chain deck: {title}
* The chain of architecture section 6 from node n{first} to n{last}: an ideal ramp (10-90 % time
* = slew, full ramp = slew / {span}) at n{first}, each stage's side inputs tied to its state, the
* last output loaded by cl. Each analysis changes only .param values (slew and the ramp's start
* and end levels), by alterparam then reset, and echoes what it simulated and its last time point.
{setup}
.include {netlist}
.param slew=20p vstart=0 vend=0
vdd n_vdd 0 'vdd'
vss n_vss 0 0
vin n{first} 0 pulse('vstart' 'vend' {td} 'slew/{span}' 'slew/{span}' 1 2)
{side_sources}
{stages}
cl n{last} 0 {cl}
.control
set num_threads=1
option noinit
{analyses}
.endc
.end
