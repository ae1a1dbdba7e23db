* ledger-farad levels deck: {title}
{setup}
.include {netlist}
* gmin stepping for every operating point, and 1 Tohm from every node to ground
.options noopiter rshunt=1e12
.param vp=0
vin n_{pin} 0 'vp'
{circuit}
.control
set num_threads=1
option noinit
{low}
{high}
.endc
.end
