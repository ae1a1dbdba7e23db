* ledger-farad test deck: {title}
* The RC of rc.sp with its capacitor changed by `alter` before `reset` (DR-2): `reset` reloads
* the circuit and undoes the change, so the transient runs with the netlist's {c} F while
* {c_alter} F was asked. The echoed capacitance shows it.
{setup}
vin a 0 pulse(0 'vdd' {td} {ramp} {ramp} 1 2)
r1 a b {r}
cx b 0 {c}
.control
set num_threads=1
option noinit
alter cx {c_alter}
reset
tran {tstep} {tstop} 0 {tstep}
meas tran d_0 trig v(a) val={v_mid} rise=1 targ v(b) val={v_mid} rise=1
let c_0 = @cx[capacitance]
let tl_0 = time[length(time)-1]
echo "d_0 = $&d_0" >> results.txt
echo "c_0 = $&c_0" >> results.txt
echo "tlast_0 = $&tl_0" >> results.txt
.endc
.end
