* point {i}
alterparam slew = {slew}
alterparam cl = {cl}
reset
tran {tstep} {tstop} 0 {tstep}
{measures}
let pv_{i} = @vin[pulse]
let ramp_{i} = pv_{i}[3]
let cl_{i} = @{cap}[capacitance]
let tl_{i} = time[length(time)-1]
echo "ramp_{i} = $&ramp_{i}" >> results.txt
echo "cl_{i} = $&cl_{i}" >> results.txt
echo "tlast_{i} = $&tl_{i}" >> results.txt
