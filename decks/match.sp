* ledger-farad match deck: {title}
{setup}
.include {netlist}
* 1 Tohm from every node to ground
.options rshunt=1e12
.param slew=10p cl=1f cx=1f
vdd n_vdd 0 'vdd'
vss n_vss 0 0
vin n_in 0 pulse({v_start} {v_end} {td} 'slew/{span}' 'slew/{span}' 1 2)
xdrv n_vss n_vdd n_in drv {driver}
{load_lines}
.control
set num_threads=1
option noinit
{analyses}
.endc
.end
