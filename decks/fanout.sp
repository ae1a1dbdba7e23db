* ledger-farad fan-out deck: {title}
{setup}
.include {netlist}
* rshunt puts 1 Tohm from every node to ground, as in the arc and match decks. This deck solves
* without it too, and it moved the R fan-out's measured times by 0.0003 ps at most (the deck run
* both ways by hand on 2026-12-20 with the project's TT set-up).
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
