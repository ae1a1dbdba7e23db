* ledger-farad charge deck: {title}
{setup}
.include {netlist}
* noopiter sends each operating point through gmin stepping, and rshunt puts 1 Tohm from every
* node to ground. With neither, the direct Newton solve of INVx1_ASAP7_75t_R at a pin bias of
* 0.45 V returned v(n_Y) = 3e14 V with no warning; with noopiter alone, gmin stepping met a
* singular matrix at an AOI221xp5_ASAP7_75t_R gate node. Both together ran clean on both, and
* rshunt moved C by 9 parts per million at most over 281 biases of INVx1_ASAP7_75t_R (runs by
* hand, 2026-12-20).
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
