* point {i}
alterparam slew = {slew}
alterparam {param} = {value}
reset
tran {tstep} {tstop} 0 {tstep}
meas tran d_{i} trig v(n_in) val={v_in_mid} {in_edge}=1 targ v(drv) val={v_out_mid} {out_edge}=1
meas tran t_{i} trig v(drv) val={v_t_from} {out_edge}=1 targ v(drv) val={v_t_to} {out_edge}=1
let pv_{i} = @vin[pulse]
let ramp_{i} = pv_{i}[3]
let c_{i} = @{cap}[capacitance]
let tl_{i} = time[length(time)-1]
echo "d_{i} = $&d_{i}" >> results.txt
echo "t_{i} = $&t_{i}" >> results.txt
echo "ramp_{i} = $&ramp_{i}" >> results.txt
echo "c_{i} = $&c_{i}" >> results.txt
echo "tlast_{i} = $&tl_{i}" >> results.txt
