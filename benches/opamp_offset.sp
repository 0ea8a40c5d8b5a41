* opamp_offset: follower input offset at 0.2 V, 1.65 V and 3.1 V

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vin inp 0 dc 1.65
xdut inp out out ibias vdd vss opamp
cload out 0 10p

.option reltol=1e-4

.control
set num_threads=1

* The sweep runs in 50 mV steps so that every point starts from its neighbour.
* Solved on its own or after a 1.45 V step, the 3.1 V point failed both gmin
* steppings and needed source stepping. The 50 mV sweep agrees with one at
* reltol = 1e-6 within 1 uV.
dc vin 0.2 3.1 0.05
let offset = v(out) - v(inp)

* A failed point ends the sweep, and the levels after it have no value, so
* each figure is printed only when its level was reached. Point 29 is 1.65 V
* and point 58 is 3.1 V.
let points = length(offset)
if points >= 1
let vos_low = offset[0]
print vos_low
end
if points >= 30
let vos = offset[29]
print vos
end
if points = 59
let vos_high = offset[58]
print vos_high
else
echo "opamp_offset: the sweep did not reach 3.1 V"
end

* largest step among the three levels, and the offset's range over the sweep
if points = 59
let step_mid = abs(vos - vos_low)
let step_top = abs(vos_high - vos)
let vos_step = abs(vos_high - vos_low)
if step_mid > vos_step
let vos_step = step_mid
end
if step_top > vos_step
let vos_step = step_top
end
print vos_step
let vos_range = vecmax(offset) - vecmin(offset)
print vos_range
end
.endc
.end
