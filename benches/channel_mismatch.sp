* channel_mismatch: what the follower's offset adds to the channel's INL and calibrated readings

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vin inp 0 dc 1.65
xdut inp out out ibias vdd vss opamp
cload out 0 10p

.option reltol=1e-4

.control
set num_threads=1

* The follower is swept in 50 mV steps from 0.2 V to 3.1 V, so that every point starts
* from its neighbour (as in opamp_offset); point j is at 0.2 V + 50 mV j.
dc vin 0.2 3.1 0.05
let offset = v(out) - v(inp)
let points = length(offset)
if points < 59
echo "channel_mismatch: the sweep did not reach 3.1 V; nothing printed"
else

* INL part: the offset's deviation from its end-point line over the whole range, a bound
* on what it adds to any channel_inl point between 0.2 V and 3.1 V
let worst = 0
let j = 0
while j < 59
let deviation = offset[j] - offset[0] - (offset[58] - offset[0]) * j / 58
let worst = max(worst, abs(deviation))
let j = j + 1
end
let inl_offset_pct = worst / 2.9 * 100
print inl_offset_pct

* calibrated part: channel_gain's readings from its static level of 0.5 V, ideal readings
* Cx / Cf x 1 V, each moved by the offset at its held level less the offset at 0.5 V
let static_offset = offset[6]
let worst_cal = 0
let feedback = 0.5e-12
while feedback < 1.5e-12
let reference_reading = 0.5e-12 / feedback
let place = (0.5 + reference_reading - 0.2) / 0.05
let below = floor(place)
let reference_shift = offset[below] + (place - below) * (offset[below + 1] - offset[below]) - static_offset
let sensor = 998e-15
while sensor < 1.2e-12
let reading = sensor / feedback
let place = (0.5 + reading - 0.2) / 0.05
let below = floor(place)
let shift = offset[below] + (place - below) * (offset[below + 1] - offset[below]) - static_offset
let calibrated = (reading + shift) / (reference_reading + reference_shift) * reference_reading / reading
let worst_cal = max(worst_cal, abs(calibrated - 1))
let sensor = sensor + 105e-15
end
let feedback = feedback + 0.5e-12
end
let cal_offset_pct = worst_cal * 100
print cal_offset_pct
end
.endc
.end
