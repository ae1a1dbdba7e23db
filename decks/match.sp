* ledger-farad match deck: {title}
* Method 3 (architecture, section 5.8): the flavour's INVx1 driver, fed an ideal ramp (10-90 %
* time = slew, full ramp = slew / 0.8), drives node drv, which carries either the pin of the cell
* under test (in its side state, outputs loaded by cl) or a plain capacitor cx. Each analysis
* changes only .param values, by alterparam then reset, and echoes what it simulated and its
* last time point.
{setup}
.include {netlist}
* rshunt: 1 Tohm from every node to ground. BSIM-CMG's thermal node carries no conductance
* with self-heating off, and ngspice's first operating-point matrix is then singular; 0.7 pA
* at 0.7 V moves no measured delay.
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
