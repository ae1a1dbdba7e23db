* point {i}
alterparam slew = {slew}
reset
tran {tstep} {tstop} 0 {tstep}
wrdata wave_{i}.txt {vectors}
let pv_{i} = @vin[pulse]
let ramp_{i} = pv_{i}[3]
let tl_{i} = time[length(time)-1]
echo "ramp_{i} = $&ramp_{i}" >> results.txt
echo "tlast_{i} = $&tl_{i}" >> results.txt
