* ledger-farad test deck: {title}
{setup}
vin a 0 pulse(0 'vdd' {td} {ramp} {ramp} 1 2)
r1 a b {r}
cx b 0 {c}
.control
set num_threads=1
option noinit
* reset reloads the circuit and undoes the alter: the transient runs with {c} F, not {c_alter} F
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
