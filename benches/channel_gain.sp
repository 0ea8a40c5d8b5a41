* channel_gain: Cx recovered from the thesis's 2.5 V to 1.5 V step at both feedback settings

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vmid vmid 0 0.5
vpark vpark 0 0.5
xdut vdd vss ibias vmid vpark inn gout out reset sample fbsel channel

* sensor, the 2 pF stray at inn and the output load
cx drive inn 0.5p
cp inn 0 2p
cload out 0 10p

* 10 kHz cycles, each starting at the drive's rising edge. A step cycle falls to 1.5 V
* at 50 us and rises again at 100 us, with 1 us edges; a static cycle stays at 2.5 V.
* The first run takes four cycles (static at 0.5 pF, static at 1 pF, step at 1 pF,
* step at 0.5 pF), and the control block alters the drive and fbsel for the others.
vdrive drive 0 pwl(0 2.5 249.5u 2.5 250.5u 1.5 299.5u 1.5 300.5u 2.5 349.5u 2.5 350.5u 1.5 399.5u 1.5 400.5u 2.5)
vfbsel_pattern fbsel_pattern 0 pwl(0 0 124.95u 0 125.05u 1 324.95u 1 325.05u 0)
efbsel fbsel 0 fbsel_pattern 0 {vdd}

* reset from 10 us to 40 us and sample from 70 us to 80 us of every cycle. Both are
* also closed at the start, so that the operating point has a path to inn and the hold
* capacitor starts at the gain stage's level rather than wherever leakage puts it.
vreset reset 0 pwl(0 {vdd} 39.95u {vdd} 40.05u 0 100u 0 109.95u 0 110.05u {vdd} 139.95u {vdd} 140.05u 0 200u 0) r=100u
vsample sample 0 pwl(0 {vdd} 4.95u {vdd} 5.05u 0 69.95u 0 70.05u {vdd} 79.95u {vdd} 80.05u 0 100u 0 169.95u 0 170.05u {vdd} 179.95u {vdd} 180.05u 0 200u 0) r=100u

.option reltol=1e-4

.control
set num_threads=1

* Readings are kept in the const plot. Every transient starts from there, so one that
* leaves no plot of its own is measured in const, where every measure fails, and never
* in the plot of the run before it.
setplot const
let reference_cx = 0.5e-12
let low_cf = 0.5e-12
let high_cf = 1e-12
let complete = 0

* reference sensor, four cycles. A held output read 1 us before sample closes again.
* The held level only ever rises from one cycle to the next. After a fall, the tail of
* A2's idle NMOS pair settles slowly and moves the 2 pF hold, which left a static reading
* that followed a step 0.34 mV off its steady level at the 1 pF setting.
alter cx = $&reference_cx
tran 0.1u 470u 0 100n
let reached = time[length(time) - 1]
meas tran static_low find v(out) at=169e-6
meas tran static_high find v(out) at=269e-6
meas tran step_high find v(out) at=369e-6
meas tran step_low find v(out) at=469e-6
meas tran drive_high find v(drive) at=240e-6
meas tran drive_low find v(drive) at=275e-6
meas tran lowest min v(inn)
meas tran highest max v(inn)
set run = $curplot
setplot const
unlet run_reached
let run_reached = {$run}.reached
if run_reached > 469.9e-6
let static_low = {$run}.static_low
let static_high = {$run}.static_high
let reference_low = {$run}.step_low - static_low
let reference_high = {$run}.step_high - static_high
let step_v = {$run}.drive_low - {$run}.drive_high
let inn_lowest = {$run}.lowest
let inn_highest = {$run}.highest
if inn_highest >= inn_lowest
let complete = complete + 1
end
else
echo "channel_gain: the transient of the 0.5 pF reference did not finish"
end

* the reference's own recovery and the two settings' gain ratio
echo "channel_gain: 0.5 pF at 0.5 pF feedback, then at 1 pF"
unlet cx_error_pct
let cx_error_pct = 100 * abs(-reference_low * low_cf / step_v / reference_cx - 1)
print cx_error_pct
unlet cx_error_pct
let cx_error_pct = 100 * abs(-reference_high * high_cf / step_v / reference_cx - 1)
print cx_error_pct
unlet ratio_error_pct
let ratio_error_pct = 100 * abs(reference_low / reference_high / 2 - 1)
print ratio_error_pct

* the thesis's two sensors, each a step cycle at 1 pF and then at 0.5 pF
alter @vdrive[pwl] = [ 0 2.5 49.5e-6 2.5 50.5e-6 1.5 99.5e-6 1.5 100.5e-6 2.5 149.5e-6 2.5 150.5e-6 1.5 199.5e-6 1.5 200.5e-6 2.5 ]
alter @vfbsel_pattern[pwl] = [ 0 1 124.95e-6 1 125.05e-6 0 ]
foreach sensor 998e-15 1.103e-12
alter cx = $sensor
tran 0.1u 270u 0 100n
let reached = time[length(time) - 1]
meas tran step_high find v(out) at=169e-6
meas tran step_low find v(out) at=269e-6
meas tran drive_high find v(drive) at=40e-6
meas tran drive_low find v(drive) at=75e-6
meas tran lowest min v(inn)
meas tran highest max v(inn)
set run = $curplot
setplot const
unlet run_reached run_lowest run_highest sensor_low sensor_high sensor_step_v
let run_reached = {$run}.reached
if run_reached > 269.9e-6
let sensor_low = {$run}.step_low - static_low
let sensor_high = {$run}.step_high - static_high
let sensor_step_v = {$run}.drive_low - {$run}.drive_high
let run_lowest = {$run}.lowest
let run_highest = {$run}.highest
if run_highest >= run_lowest
if run_lowest < inn_lowest
let inn_lowest = run_lowest
end
if run_highest > inn_highest
let inn_highest = run_highest
end
let complete = complete + 1
end
else
echo "channel_gain: the transient of $sensor F did not finish"
end

* uncalibrated with the nominal Cf, calibrated on the reference, and the gain ratio
echo "channel_gain: $sensor F at 0.5 pF feedback, then at 1 pF"
let sensor_cx = $sensor
unlet cx_error_pct
let cx_error_pct = 100 * abs(-sensor_low * low_cf / sensor_step_v / sensor_cx - 1)
print cx_error_pct
unlet cx_error_pct
let cx_error_pct = 100 * abs(-sensor_high * high_cf / sensor_step_v / sensor_cx - 1)
print cx_error_pct
unlet cal_error_pct
let cal_error_pct = 100 * abs(reference_cx * sensor_low / reference_low / sensor_cx - 1)
print cal_error_pct
unlet cal_error_pct
let cal_error_pct = 100 * abs(reference_cx * sensor_high / reference_high / sensor_cx - 1)
print cal_error_pct
unlet ratio_error_pct
let ratio_error_pct = 100 * abs(sensor_low / sensor_high / 2 - 1)
print ratio_error_pct
end

* inn's range over all three transients, only when all three finished and were measured
if complete = 3
let inn_min = inn_lowest
let inn_max = inn_highest
print inn_min inn_max
else
echo "channel_gain: a transient did not finish, so inn's range is not printed"
end
.endc
.end
