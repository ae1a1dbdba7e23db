* ledger-farad cv deck: {title}
{setup}
.include {netlist}
* source stepping for every operating point, and 1 Tohm from every node to ground
.options noopiter gminsteps=0 rshunt=1e12
* keepopinfo keeps the operating point of each AC analysis as a plot of its own, so that the
* point's nodes can be checked.
.options keepopinfo
.param vb=0
vin n_{pin} 0 dc 'vb' ac {vac}
{circuit}
.control
set num_threads=1
option noinit
set wr_singlescale
set wr_vecnames
set appendwrite
{points}
.endc
.end
