* point {i}
alterparam vb = {bias}
reset
ac lin 1 {frequency} {frequency}
* frequency is complex in an ac plot, and an indexed copy echoes empty, so the echoes use whole
* vectors of length one.
let f_{i} = real(frequency)
let vb_{i} = @vin[dc]
let vac_{i} = @vin[acmag]
* i(vin) flows from the pin node into the source, so the current into the pin is its negative.
let c_{i} = imag(-i(vin)) / (2*pi*f_{i}*vac_{i})
echo "c_{i} = $&c_{i}" >> results.txt
echo "vb_{i} = $&vb_{i}" >> results.txt
echo "f_{i} = $&f_{i}" >> results.txt
echo "vac_{i} = $&vac_{i}" >> results.txt
* the operating point of the ac analysis
setplot previous
wrdata {operating_points} all
destroy all
