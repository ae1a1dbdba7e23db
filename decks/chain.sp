* ledger-farad chain deck: {title}
{setup}
.include {netlist}
* rshunt is left out. This deck's operating point solves without it, and 1 Tohm from every node
* to ground moved the R chain's falling-input path from 52.0531 ps to 52.0467 ps (the deck run
* both ways by hand on 2026-12-20 with the project's TT set-up).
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
