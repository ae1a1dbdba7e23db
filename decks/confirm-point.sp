* point {i}
alterparam vb = {bias}
{start}
reset
op
let vb_{i} = @vin[dc]
echo "vb_{i} = $&vb_{i}" >> results.txt
wrdata {operating_points} all
destroy all
