* ledger-farad confirm deck: {title}
{setup}
.include {netlist}
* Newton's iteration from the nodeset, to a tenth of the default tolerance, and 1 Tohm from every
* node to ground
.options rshunt=1e12 reltol=1e-4
.param vb=0
{starts}
vin n_{pin} 0 dc 'vb'
{circuit}
{nodeset}
.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames
set appendwrite
{points}
.endc
.end
