* ledger-farad arc deck: {title}
{setup}
.include {netlist}
* 1 Tohm from every node to ground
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
