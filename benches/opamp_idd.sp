* opamp_idd: supply current of the follower over its input range

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vin inp 0 dc 1.65
xdut inp out out ibias vdd vss opamp
cload out 0 10p

.option reltol=1e-4

.control
set num_threads=1

* 50 mV steps, so that every point starts from its neighbour. Point 29 is 1.65 V and
* point 58 is 3.1 V. A failed point ends the sweep, so nothing is printed unless all 59
* points were solved.
dc vin 0.2 3.1 0.05
let supply = -i(vdd)
if length(supply) = 59

* the supply current with the reference, at the three levels and at its extremes
let idd_low = supply[0]
let idd_mid = supply[29]
let idd_high = supply[58]
let idd_least = vecmin(supply)
let idd_most = vecmax(supply)
print idd_low idd_mid idd_high idd_least idd_most

* largest departure from the value at 1.65 V, either way
let idd_spread_pct = 100 * vecmax(abs(supply / idd_mid - 1))
print idd_spread_pct
else
echo "opamp_idd: the sweep did not reach 3.1 V; nothing printed"
end
.endc
.end
