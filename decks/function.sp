* ledger-farad function deck: {title}
{setup}
.include {netlist}
* rshunt puts 1 Tohm from every node to ground, as in the arc and match decks. It draws 0.7 pA
* at 0.7 V, which moves no output level across the 10 % and 90 % bounds.
.options rshunt=1e12
vdd n_vdd 0 'vdd'
vss n_vss 0 0
{input_sources}
xdut {ports} {cell}
.control
set num_threads=1
option noinit
{combinations}
.endc
.end
