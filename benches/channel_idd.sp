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

* 1 TOhm from every node to ground: without it, points of the sweep at ss_cold and fs_cold
* converged only by the transient fallback. At tt it moves idd by at most 5 nA.
.option reltol=1e-4 rshunt=1e12

.control
set num_threads=1

* Each op-amp's bias is the current of the NMOS diode at its ibias pin. The schematic
* keeps the device names, which an extracted netlist renumbers.
save all @n.xdut.xa1.xbn.nsg13_hv_nmos[ids] @n.xdut.xa2.xbn.nsg13_hv_nmos[ids]

* The sweep runs in 50 mV steps so that every point starts from its neighbour. A failed
* point ends the sweep, so nothing is printed unless all 59 points were solved.
dc vmid 0.2 3.1 0.05
let supply = -i(vdd)
let bias_first = @n.xdut.xa1.xbn.nsg13_hv_nmos[ids]
let bias_second = @n.xdut.xa2.xbn.nsg13_hv_nmos[ids]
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
