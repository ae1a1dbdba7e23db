* ledger-farad test deck: {title}
{setup}
.param rval={r} cval={c}
vin a 0 pulse(0 'vdd' {td} {ramp} {ramp} 1 2)
r1 a b 'rval'
cx b 0 'cval'
.control
set num_threads=1
option noinit
tran {tstep} {tstop} 0 {tstep}
meas tran d_0 trig v(a) val={v_mid} rise=1 targ v(b) val={v_mid} rise=1
let c_0 = @cx[capacitance]
let tl_0 = time[length(time)-1]
echo "d_0 = $&d_0" >> results.txt
echo "c_0 = $&c_0" >> results.txt
echo "tlast_0 = $&tl_0" >> results.txt
.endc
.end
