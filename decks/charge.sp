* ledger-farad charge deck: {title}
{setup}
.include {netlist}
* gmin stepping for every operating point, and 1 Tohm from every node to ground
.options noopiter rshunt=1e12
.param slew=10p
vin n_{pin} 0 pulse({v_start} {v_end} {td} 'slew/{span}' 'slew/{span}' 1 2)
{circuit}
.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames
{analyses}
.endc
.end
