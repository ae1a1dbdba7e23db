* ledger-farad chain deck: {title}
{setup}
.include {netlist}
* no rshunt, unlike the characterisation decks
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
