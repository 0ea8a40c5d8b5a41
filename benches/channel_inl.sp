* channel_inl: end-point INL of the held output from 0.2 V to 3.1 V, both feedback settings

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vmid vmid 0 0.2
vpark vpark 0 0.2
xdut vdd vss ibias vmid vpark inn gout out reset sample fbsel channel
cx drive inn 1p
cstray inn 0 2p
cload out 0 10p

* timing of one 100 us cycle: the drive's edges start at 30 us (falling) and 80 us
* (rising), reset is closed before 20 us and after 90 us, and sample from 50 us to 60 us.
* The drive's edges take 1 us; the fast-edge case sets edge to 100 ns.
.param edge=1u
vsquare square 0 pulse(1 0 30u {edge} {edge} {50u - edge} 100u)
vreset reset 0 pulse({vdd} 0 20u 100n 100n 69.9u 100u)
vsample sample 0 pulse(0 {vdd} 50u 100n 100n 9.9u 100u)
efbsel fbsel 0 vdd 0 0

* The drive is the square wave times top * stair / 11. The staircase descends, so that
* each rising edge lifts gout rather than driving it into the lower rail, and it
* steps at 65 us while the drive is low.
vtop top 0 0
vstair stair 0 pwl(0 11 65u 11 65.1u 10 165u 10 165.1u 9 265u 9 265.1u 8 365u 8 365.1u 7
+ 465u 7 465.1u 6 565u 6 565.1u 5 665u 5 665.1u 4 765u 4 765.1u 3 865u 3 865.1u 2
+ 965u 2 965.1u 1 1065u 1 1065.1u 0)
bdrive drive 0 v = v(square) * v(top) * v(stair) / 11

.option reltol=1e-4

.control
set num_threads=1

* results kept in the constants plot, across the transients' plots
setplot const
let failed = 0
let setting = 0
let gain_step = 0
let held_gain = 0
let gain = 0
let top = 0
let point = 0
let read_time = 0
let held_point = 0
let readings = vector(12)
let setting_failed = 0
let static = 0
let span = 0
let deviation = 0
let setting_worst = 0
let inl_worst = 0
let inn_lowest = 1e99
let inn_highest = -1e99

* FBSEL low (0.5 pF) first, then high (1 pF)
while setting < 2
if setting = 0
alter @efbsel[gain] = 0
let gain_step = 1
else
alter @efbsel[gain] = 1
let gain_step = 2
end

* One cycle at a known step gives the gain at this corner. The hold node floats at the
* operating point, because S4 is open, and ngspice's transient fallback settles it. The
* first sample sets it 50 us later.
let setting_failed = 0
alter vtop dc = $&gain_step
tran 100n 150u 0 100n
let inn_lowest = min(inn_lowest, vecmin(v(inn)))
let inn_highest = max(inn_highest, vecmax(v(inn)))
let held_gain = 1e99
meas tran held_gain find v(out) at=149u
if held_gain > 1e90
let setting_failed = 1
else

* the top step takes the output 2.9 V above VMID
let gain = (held_gain - 0.2) / gain_step
let top = 2.9 / gain
alter vtop dc = $&top
tran 100n 1250u 0 100n
let inn_lowest = min(inn_lowest, vecmin(v(inn)))
let inn_highest = max(inn_highest, vecmax(v(inn)))

* held output 1 us before the next sample closes, the top step first
let point = 0
while point < 12
let read_time = 149e-6 + 100e-6 * point
let held_point = 1e99
meas tran held_point find v(out) at=$&read_time
if held_point > 1e90
let setting_failed = 1
end
let readings[point] = held_point
let point = point + 1
end
end

* readings against the static drive, and their end-point line
if setting_failed = 0
let static = readings[11]
let span = readings[0] - static
let setting_worst = 0
let point = 0
while point < 12
let deviation = readings[point] - static - span * (11 - point) / 11
let setting_worst = max(setting_worst, abs(deviation))
let point = point + 1
end
let inl_worst = max(inl_worst, setting_worst)
let stair_bottom_v = static
let stair_top_v = readings[0]
if setting = 0
let gain_fbsel0 = gain
let inl_fbsel0_pct = setting_worst / 2.9 * 100
print gain_fbsel0 inl_fbsel0_pct stair_bottom_v stair_top_v
else
let gain_fbsel1 = gain
let inl_fbsel1_pct = setting_worst / 2.9 * 100
print gain_fbsel1 inl_fbsel1_pct stair_bottom_v stair_top_v
end
else
let failed = 1
end
let setting = setting + 1
end

* nothing of the worst case is printed unless both settings were read in full
if failed = 0
let inl_pct = inl_worst / 2.9 * 100
let inn_min = inn_lowest
let inn_max = inn_highest
print inl_pct inn_min inn_max
else
echo "channel_inl: a transient or a reading failed; no worst-case figures printed"
end
.endc
.end
