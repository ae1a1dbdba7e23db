* ledger-farad test deck: {title}
* A transient that aborts (DR-2). Node x is driven by a behavioural source that, from time tsw
* on, is VDD when x is low and 0 when x is high: no solution exists, every Newton iteration
* fails, ngspice halves the step down to its minimum and prints "Timestep too small; ...
* tran simulation(s) aborted" at tsw. The partial plot still holds the RC's crossing, so the
* first measure returns a value; the second analysis (tsw beyond the stop) runs to its end and
* ngspice exits 0. Only the log and the last time point show the abort.
{setup}
.param tsw={tsw}
vin a 0 pulse(0 'vdd' {td} {ramp} {ramp} 1 2)
r1 a b 1k
cx b 0 1f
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
alterparam tsw = 1
reset
tran {tstep} {tstop} 0 {tstep}
meas tran d_1 trig v(a) val={v_mid} rise=1 targ v(b) val={v_mid} rise=1
let tl_1 = time[length(time)-1]
echo "d_1 = $&d_1" >> results.txt
echo "tlast_1 = $&tl_1" >> results.txt
.endc
.end
