* ledger-farad match deck: {title}
{setup}
.include {netlist}
* rshunt puts 1 Tohm from every node to ground. ngspice-45 finds the operating point without it
* as well, and it moved measured times by 2.3 parts per million at most in the two decks run
* both ways by hand on 2026-12-20 (an XNOR2xp5_R arc deck and an INVx1_SL capacitor deck). It
* stays so that the committed records keep the values they were characterised with.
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
