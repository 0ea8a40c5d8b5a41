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

* The slewing case (slew = 1) puts 998 fF at 0.5 pF feedback at 2.45 V from VMID = 0.4 V
* with a 1.028 V step, so that A2's hold slews through its input pairs' hand-over. It runs
* at the bench's reltol and again at 1e-4.
.param slew=0
vcase slew_case 0 {slew}

* 10 kHz cycles, each starting at the drive's rising edge. In a step cycle the drive falls
* by the depth at 50 us and rises again at 100 us, with 1 us edges; in a static cycle it
* stays at 2.5 V. The shape below is the reference's run (static, step and static at
* 0.5 pF, then the same at 1 pF); the control block alters it and fbsel for the sensors.
vdepth depth 0 1
vshape shape 0 pwl(0 0 149.5u 0 150.5u 1 199.5u 1 200.5u 0 449.5u 0 450.5u 1 499.5u 1 500.5u 0)
bdrive drive 0 v = 2.5 - v(depth) * v(shape)
vfbsel_pattern fbsel_pattern 0 pwl(0 0 324.95u 0 325.05u 1)
efbsel fbsel 0 fbsel_pattern 0 {vdd}

* reset from 10 us to 40 us and sample from 70 us to 80 us of every cycle. Both are
* also closed at the start, so that the operating point has a path to inn and the hold
* capacitor starts at the gain stage's level rather than wherever leakage puts it.
vreset reset 0 pwl(0 {vdd} 39.95u {vdd} 40.05u 0 100u 0 109.95u 0 110.05u {vdd} 139.95u {vdd} 140.05u 0 200u 0) r=100u
vsample sample 0 pwl(0 {vdd} 4.95u {vdd} 5.05u 0 69.95u 0 70.05u {vdd} 79.95u {vdd} 80.05u 0 100u 0 169.95u 0 170.05u {vdd} 179.95u {vdd} 180.05u 0 200u 0) r=100u

* At reltol 1e-4 the transient's own error left 11 uV to 32 uV in a held level after a
* fall at ff_cold, against 1.1 uV at 1e-5, and the static cycles must agree within 30 uV.
.option reltol=1e-5

.control
set num_threads=1

* Readings are kept in the const plot. Every transient starts from there, so one that
* leaves no plot of its own is measured in const, where every measure fails, and never
* in the plot of the run before it.
setplot const
let reference_cx = 0.5e-12
let low_cf = 0.5e-12
let high_cf = 1e-12
let sensors = vector(2)
let sensors[0] = 998e-15
let sensors[1] = 1.103e-12
let sensor_count = 2
let passes = 1

* the slewing case: one sensor, two passes
let slew = @vcase[dc]
if slew > 0.5
alter vmid dc = 0.4
alter vpark dc = 0.4
alter vdepth dc = 1.028
let sensor_count = 1
let passes = 2
end

* figures compared between the passes: calibrated at 0.5 pF and 1 pF, the reference's
* ratio and the sensor's ratio
let first_pass = vector(4)
let second_pass = vector(4)
let figures = vector(4)
let complete = 0
let pass = 0
while pass < passes
if pass = 1
echo "channel_gain: the slewing case again at reltol 1e-4"
option reltol=1e-4
end
let pass_complete = 0
let reference_done = 0

* reference sensor, six cycles. A held output is read 1 us before sample closes again.
alter cx = $&reference_cx
alter @vshape[pwl] = [ 0 0 149.5e-6 0 150.5e-6 1 199.5e-6 1 200.5e-6 0 449.5e-6 0 450.5e-6 1 499.5e-6 1 500.5e-6 0 ]
alter @vfbsel_pattern[pwl] = [ 0 0 324.95e-6 0 325.05e-6 1 ]
tran 0.1u 670u 0 100n
let reached = time[length(time) - 1]
meas tran static_low find v(out) at=169e-6
meas tran step_low find v(out) at=269e-6
meas tran static_low_after find v(out) at=369e-6
meas tran static_high find v(out) at=469e-6
meas tran step_high find v(out) at=569e-6
meas tran static_high_after find v(out) at=669e-6
meas tran drive_high find v(drive) at=140e-6
meas tran drive_low find v(drive) at=175e-6
meas tran lowest min v(inn)
meas tran highest max v(inn)
set run = $curplot
setplot const
unlet run_reached
let run_reached = {$run}.reached
if run_reached > 669.9e-6
let static_low = {$run}.static_low
let static_high = {$run}.static_high
let reference_low = {$run}.step_low - static_low
let reference_high = {$run}.step_high - static_high
let step_v = {$run}.drive_low - {$run}.drive_high
let order_low = 1e6 * abs({$run}.static_low_after - static_low)
let order_high = 1e6 * abs({$run}.static_high_after - static_high)
let inn_lowest = {$run}.lowest
let inn_highest = {$run}.highest
if inn_highest >= inn_lowest
let reference_done = 1
let pass_complete = 1
end
else
echo "channel_gain: the transient of the 0.5 pF reference did not finish"
end

* the reference's own recovery, the two settings' gain ratio, and each static cycle after
* a step against the one before it
if reference_done = 1
let figures[2] = 100 * abs(reference_low / reference_high / 2 - 1)
if pass = 0
echo "channel_gain: 0.5 pF at 0.5 pF feedback, then at 1 pF"
unlet cx_error_pct
let cx_error_pct = 100 * abs(-reference_low * low_cf / step_v / reference_cx - 1)
print cx_error_pct
unlet cx_error_pct
let cx_error_pct = 100 * abs(-reference_high * high_cf / step_v / reference_cx - 1)
print cx_error_pct
unlet ratio_error_pct
let ratio_error_pct = figures[2]
print ratio_error_pct
unlet static_order_uv
let static_order_uv = order_low
print static_order_uv
unlet static_order_uv
let static_order_uv = order_high
print static_order_uv
end
end

* each sensor: static, step and static at 0.5 pF, then a step at 1 pF
alter @vshape[pwl] = [ 0 0 149.5e-6 0 150.5e-6 1 199.5e-6 1 200.5e-6 0 349.5e-6 0 350.5e-6 1 399.5e-6 1 400.5e-6 0 ]
alter @vfbsel_pattern[pwl] = [ 0 0 324.95e-6 0 325.05e-6 1 ]
let sensor_index = 0
while sensor_index < sensor_count
let sensor_cx = sensors[sensor_index]
alter cx = $&sensor_cx
tran 0.1u 470u 0 100n
let reached = time[length(time) - 1]
meas tran static_before find v(out) at=169e-6
meas tran step_low find v(out) at=269e-6
meas tran static_after find v(out) at=369e-6
meas tran step_high find v(out) at=469e-6
meas tran drive_high find v(drive) at=140e-6
meas tran drive_low find v(drive) at=175e-6
meas tran lowest min v(inn)
meas tran highest max v(inn)
set run = $curplot
setplot const
unlet run_reached run_lowest run_highest sensor_low sensor_high sensor_step_v sensor_order
let sensor_done = 0
let run_reached = {$run}.reached
if run_reached > 469.9e-6
let sensor_step_v = {$run}.drive_low - {$run}.drive_high
let sensor_order = 1e6 * abs({$run}.static_after - {$run}.static_before)
let run_lowest = {$run}.lowest
let run_highest = {$run}.highest
if run_highest >= run_lowest
if run_lowest < inn_lowest
let inn_lowest = run_lowest
end
if run_highest > inn_highest
let inn_highest = run_highest
end
if reference_done = 1
let sensor_low = {$run}.step_low - static_low
let sensor_high = {$run}.step_high - static_high
let sensor_done = 1
let pass_complete = pass_complete + 1
end
end
else
echo "channel_gain: the transient of $&sensor_cx F did not finish"
end

* uncalibrated with the nominal Cf, calibrated on the reference, and the gain ratio
if sensor_done = 1
if sensor_index = 0
let figures[0] = 100 * abs(reference_cx * sensor_low / reference_low / sensor_cx - 1)
let figures[1] = 100 * abs(reference_cx * sensor_high / reference_high / sensor_cx - 1)
let figures[3] = 100 * abs(sensor_low / sensor_high / 2 - 1)
end
if pass = 0
echo "channel_gain: $&sensor_cx F at 0.5 pF feedback, then at 1 pF"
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
unlet static_order_uv
let static_order_uv = sensor_order
print static_order_uv
end
end
let sensor_index = sensor_index + 1
end

* a pass counts when the reference and every sensor finished and were measured
if pass_complete = sensor_count + 1
let complete = complete + 1
if pass = 0
let first_pass = figures
else
let second_pass = figures
end
end
let pass = pass + 1
end

* inn's range over every transient of the last pass, only when every pass was measured
if complete = passes
let inn_min = inn_lowest
let inn_max = inn_highest
print inn_min inn_max
else
echo "channel_gain: a transient did not finish, so inn's range is not printed"
end

* the slewing case: the largest change of a figure between the passes, in percentage points
if passes = 2
if complete = 2
let reltol_change_pct = vecmax(abs(first_pass - second_pass))
print reltol_change_pct
else
echo "channel_gain: a pass of the slewing case did not finish, so the passes are not compared"
end
end
.endc
.end
