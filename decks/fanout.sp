* ledger-farad fan-out deck: {title}
{setup}
.include {netlist}
* 1 Tohm from every node to ground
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
