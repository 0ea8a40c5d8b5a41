* channel_idd: supply current and op-amp bias currents, reset and sample closed, VMID at 0.2 V, 1.65 V and 3.1 V

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vmid vmid 0 0.2
epark vpark 0 vmid 0 1
xdut vdd vss ibias vmid vpark inn gout out reset sample fbsel channel
vdrive drive 0 0
cx drive inn 1p
cstray inn 0 2p
cload out 0 10p

* reset and sample closed, FBSEL low
ereset reset 0 vdd 0 1
esample sample 0 vdd 0 1
efbsel fbsel 0 vdd 0 0

* Each op-amp's bias current is read from a source, because an extracted netlist renumbers
* the devices. A replica op-amp, unpowered and with every other pin on vss, has its ibias
* pin held at the level of A1's (A2's) bias net. Only its bias diode conducts there, so the
* current into that pin is the current of the same diode at the same voltage. A powered
* replica would be a follower of its own, which at ff_cold made every point of the sweep
* need ngspice's transient fallback.
ea1 a1_level 0 xdut.ib1 0 1
vbias_a1 a1_level a1_pin 0
xreplica_a1 vss vss vss a1_pin vss vss opamp
ea2 a2_level 0 xdut.ib2 0 1
vbias_a2 a2_level a2_pin 0
xreplica_a2 vss vss vss a2_pin vss vss opamp

* 1 TOhm from every node to ground: without it, points of the sweep at ss_cold and fs_cold
* converged only by the transient fallback. At tt it moves idd by at most 5 nA.
.option reltol=1e-4 rshunt=1e12

.control
set num_threads=1

* The sweep runs in 50 mV steps so that every point starts from its neighbour. A failed
* point ends the sweep, so nothing is printed unless all 59 points were solved.
dc vmid 0.2 3.1 0.05
let supply = -i(vdd)
let bias_first = i(vbias_a1)
let bias_second = i(vbias_a2)
if length(supply) = 59

* points 0, 29 and 58 are 0.2 V, 1.65 V and 3.1 V
let idd = supply[0]
print idd
let idd = supply[29]
print idd
let idd = supply[58]
print idd
let bias_a1 = bias_first[0]
print bias_a1
let bias_a1 = bias_first[29]
print bias_a1
let bias_a1 = bias_first[58]
print bias_a1
let bias_a2 = bias_second[0]
print bias_a2
let bias_a2 = bias_second[29]
print bias_a2
let bias_a2 = bias_second[58]
print bias_a2
let inn_min = vecmin(v(inn))
let inn_max = vecmax(v(inn))
print inn_min inn_max
else
echo "channel_idd: the sweep did not reach 3.1 V; no figures printed"
end
.endc
.end
