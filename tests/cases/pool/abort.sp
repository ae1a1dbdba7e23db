* ledger-farad test deck: {title}
{setup}
.param tsw={tsw}
vin a 0 pulse(0 'vdd' {td} {ramp} {ramp} 1 2)
r1 a b 1k
cx b 0 1f
* From tsw on, b1 drives x to VDD when x is low and to 0 when it is high: no solution exists,
* ngspice halves the step to its minimum and aborts the transient with "Timestep too small" at
* tsw, yet the partial plot still yields d_0 and ngspice exits 0. Only the log and the last
* time point show the abort.
b1 x 0 V = time < tsw ? 0 : (v(x) > 'vdd/2' ? 0 : 'vdd')
rx x 0 1k
.control
set num_threads=1
option noinit
tran {tstep} {tstop} 0 {tstep}
meas tran d_0 trig v(a) val={v_mid} rise=1 targ v(b) val={v_mid} rise=1
let tl_0 = time[length(time)-1]
echo "d_0 = $&d_0" >> results.txt
echo "tlast_0 = $&tl_0" >> results.txt
* the second transient, tsw past its stop, runs to its end
alterparam tsw = 1
reset
tran {tstep} {tstop} 0 {tstep}
meas tran d_1 trig v(a) val={v_mid} rise=1 targ v(b) val={v_mid} rise=1
let tl_1 = time[length(time)-1]
echo "d_1 = $&d_1" >> results.txt
echo "tlast_1 = $&tl_1" >> results.txt
.endc
.end
