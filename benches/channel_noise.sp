* channel_noise: held output noise of the switching channel, with sources sized from .noise

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vpark vpark 0 0.5
xdut vdd vss ibias vmid vpark inn gout out reset sample fbsel channel

* 1 pF sensor, the 2 pF stray at inn and the output load
cx drive inn 1p
cp inn 0 2p
cload out 0 10p

* vmid reaches A1 through the injection point of .noise and the noise source of the
* transient. vpark stays clean, so the source is in series with A1's input alone.
vmid vmid_clean 0 0.5
vinjection vmid_injection vmid_clean dc 0 ac 1
bnoise vmid vmid_injection v = v(white) * v(white_scale) + v(f1) * v(f1_scale) + v(f2) * v(f2_scale) + v(f3) * v(f3_scale) + v(f4) * v(f4_scale)

* Every random source holds a value for one step, all on one grid, which starts off the
* control edges: two grids whose steps fall nanoseconds apart stop the transient.
.param step = 400n
.param start = 0.5123u

* white part
vwhite white 0 dc 0 trrandom(2 {step} {start} 1 0)
vwhite_scale white_scale 0 0

* flicker part: first-order sections at 100 Hz, 1 kHz, 10 kHz and 100 kHz
.param tau1 = 1.5915494m tau2 = 159.15494u tau3 = 15.915494u tau4 = 1.5915494u
vf1_in f1_in 0 dc 0 trrandom(2 {step} {start} 1 0)
rf1 f1_in f1 1k
cf1 f1 0 {tau1 / 1k}
vf1_scale f1_scale 0 0
vf2_in f2_in 0 dc 0 trrandom(2 {step} {start} 1 0)
rf2 f2_in f2 1k
cf2 f2 0 {tau2 / 1k}
vf2_scale f2_scale 0 0
vf3_in f3_in 0 dc 0 trrandom(2 {step} {start} 1 0)
rf3 f3_in f3 1k
cf3 f3 0 {tau3 / 1k}
vf3_scale f3_scale 0 0
vf4_in f4_in 0 dc 0 trrandom(2 {step} {start} 1 0)
rf4 f4_in f4 1k
cf4 f4 0 {tau4 / 1k}
vf4_scale f4_scale 0 0

* S1's thermal noise as a current between gout and inn while reset is high
vs1_white s1_white 0 dc 0 trrandom(2 {step} {start} 1 0)
vs1_scale s1_scale 0 0
bs1 gout inn i = v(s1_white) * v(s1_scale) * v(reset) / v(vdd)

* a test current into inn, for S1's resistance in the reset state
iprobe 0 inn dc 0

* controls: the thesis timing while switching (mode 1), static levels otherwise
vmode mode 0 0
vreset_wave reset_wave 0 pwl(0 1 39.95u 1 40.05u 0 100u 0 109.95u 0 110.05u 1 139.95u 1 140.05u 0 200u 0) r=100u
vsample_wave sample_wave 0 pwl(0 1 4.95u 1 5.05u 0 69.95u 0 70.05u 1 79.95u 1 80.05u 0 100u 0 169.95u 0 170.05u 1 179.95u 1 180.05u 0 200u 0) r=100u
vreset_static reset_static 0 0
vsample_static sample_static 0 1
vfbsel_level fbsel_level 0 0
breset reset 0 v = v(vdd) * (v(mode) * v(reset_wave) + (1 - v(mode)) * v(reset_static))
bsample sample 0 v = v(vdd) * (v(mode) * v(sample_wave) + (1 - v(mode)) * v(sample_static))
bfbsel fbsel 0 v = v(vdd) * v(fbsel_level)

* cycles at the 0.5 pF and the 1 pF setting; a setting of no cycles is left out
.param cycles_low = 32
.param cycles_high = 16
vcycles_low cycles_low 0 {cycles_low}
vcycles_high cycles_high 0 {cycles_high}

* the drive falls from 2.5 V to 1.5 V at 50 us of every cycle and rises at 100 us
vdrive drive 0 pulse(2.5 1.5 49.5u 1u 1u 49u 100u)

* Noiseless DC path from gout to inn in the static states. A 1 TOhm path loses inn to
* the reset switch's junction leakage, and a huge inductor stalls the transient.
vpath path_on 0 1
bpath gout inn i = v(path_on) * 1n * v(gout, inn)

* hold state: the hold node tied to a level for the operating point, and a current for
* its capacitance
vlevel level 0 dc 2.5 ac 1
vtie tie_on 0 0
btie 0 xdut.held i = v(tie_on) * 1n * (v(level) - v(xdut.held))
ihold 0 xdut.held dc 0 ac 1

* kT at the corner's temperature from a plain resistor's noise
rkt kt 0 1meg
ikt 0 kt dc 0 ac 1

* At reltol 1e-4 the transient's own error spread the held readings by 28 uV rms with every
* source off at tt, and one seed at tt stopped with 'timestep too small' as sample closed;
* at 1e-5 with trapezoidal steps fs_cold stopped the same way, and gear runs through.
.option reltol=1e-5 method=gear

.control
set num_threads=1
setplot const
let boltzmann_t = 0
let step_s = 400e-9
let sections = vector(4)
let sections[0] = 100
let sections[1] = 1e3
let sections[2] = 1e4
let sections[3] = 1e5
let cycle_counts = vector(2)
let cycle_counts[0] = @vcycles_low[dc]
let cycle_counts[1] = @vcycles_high[dc]
let full_scale_rms = 2.9 / (2 * sqrt(2))

* kT
noise v(kt) ikt dec 1 1k 10k
setplot previous
set spectrum = $curplot
setplot const
let kt_density = {$spectrum}.inoise_spectrum
let boltzmann_t = kt_density[0]^2 * 1e6 / 4

* S1's thermal noise, 4kT over its resistance in the reset state, where the loop holds
* both its ends at vmid and a test current through it moves gout alone
alter vreset_static dc = 1
alter vpath dc = 0
op
let across = v(gout) - v(inn)
set point = $curplot
alter iprobe dc = 30n
op
let across = v(gout) - v(inn)
set tested = $curplot
setplot const
alter iprobe dc = 0
alter vreset_static dc = 0
alter vpath dc = 1
let s1_ohm = abs({$tested}.across - {$point}.across) / 30e-9
let s1_density = sqrt(4 * boltzmann_t / s1_ohm)
print s1_density s1_ohm

let setting = 0
let wanted = 0
let done = 0
while setting < 2
if cycle_counts[setting] > 0
let wanted = wanted + 1
unlet held_rms held_raised a2_noise a2_noise_1m hold_c ktc total range_db
alter vfbsel_level dc = $&setting

* amplify state, held static: every source off
alter vwhite_scale dc = 0
alter vf1_scale dc = 0
alter vf2_scale dc = 0
alter vf3_scale dc = 0
alter vf4_scale dc = 0
alter vs1_scale dc = 0
alter vmode dc = 0
alter vreset_static dc = 0
alter vsample_static dc = 1
alter vpath dc = 1

* A1's noise referred to the source in series with vmid
noise v(gout) vinjection dec 10 10 100meg
setplot previous
set spectrum = $curplot
setplot const
let density = {$spectrum}.inoise_spectrum
let gout_density = {$spectrum}.onoise_spectrum
let points = {$spectrum}.frequency
let a1_white = vecmin(density)
let at_section = vector(4)
let j = 0
while j < length(points)
let k = 0
while k < 4
if abs(log10(points[j] / sections[k])) < 0.01
let at_section[k] = j
end
let k = k + 1
end
let j = j + 1
end
let at_10k = at_section[2]
let injection_gain = gout_density[at_10k] / density[at_10k]

* the share of the white part's power at the hold that the step keeps
noise v(xdut.held) vinjection dec 10 10 100meg
setplot previous
set spectrum = $curplot
setplot const
let held_gain = {$spectrum}.onoise_spectrum / {$spectrum}.inoise_spectrum
let count = length(points)
let lower = points[0, count - 2]
let upper = points[1, count - 1]
let held_power = held_gain^2
let x = pi * points * step_s
let kept_power = held_power * (sin(x) / x)^2
let full_part = (upper - lower) * (held_power[0, count - 2] + held_power[1, count - 1])
let kept_part = (upper - lower) * (kept_power[0, count - 2] + kept_power[1, count - 1])
let white_kept = mean(kept_part) / mean(full_part)

* source amplitudes: a value held for one step has a density of 2 sigma^2 step at low
* frequency, and each flicker section carries 2 ln(10) / pi of the flicker density at
* its corner
let white_scale = a1_white / sqrt(2 * step_s * white_kept)
alter vwhite_scale dc = $&white_scale
let k = 0
while k < 4
let flicker = density[at_section[k]]^2 - a1_white^2
if flicker < 0
let flicker = 0
end
let section_scale = sqrt(2 * log(10) / pi * flicker / (2 * step_s))
if k = 0
alter vf1_scale dc = $&section_scale
end
if k = 1
alter vf2_scale dc = $&section_scale
end
if k = 2
alter vf3_scale dc = $&section_scale
end
if k = 3
alter vf4_scale dc = $&section_scale
end
let k = k + 1
end
let s1_scale = s1_density / sqrt(2 * step_s)
alter vs1_scale dc = $&s1_scale
let a1_flicker_1k = sqrt(density[at_section[1]]^2 - a1_white^2)

* the switching channel, one held reading 1 us before each next sample
let cycles = cycle_counts[setting]
let stop = cycles * 100e-6 + 70e-6
alter vpath dc = 0
alter vmode dc = 1
tran 0.1u $&stop 0 100n
let reached = time[length(time) - 1]
let held_values = vector(cycles)
let c = 0
while c < cycles
let at_time = (c + 1) * 100e-6 + 69e-6
meas tran held_reading find v(out) at=$&at_time
let held_values[c] = held_reading
let c = c + 1
end
meas tran lowest min v(inn)
meas tran highest max v(inn)
set run = $curplot
setplot const
unlet run_reached
let run_reached = {$run}.reached
if cycles < 2
echo "channel_noise: setting $&setting needs at least two cycles"
end
if run_reached > stop - 1e-9 & cycles > 1
let readings = {$run}.held_values
let held_mean = mean(readings)
let held_rms = sqrt(mean((readings - held_mean)^2) * cycles / (cycles - 1))
let held_raised = held_rms * (1 + 2 / sqrt(2 * cycles))
let run_lowest = {$run}.lowest
let run_highest = {$run}.highest
if done = 0
let inn_lowest = run_lowest
let inn_highest = run_highest
end
if run_lowest < inn_lowest
let inn_lowest = run_lowest
end
if run_highest > inn_highest
let inn_highest = run_highest
end

* hold state at the held level: A2's own noise and the hold node's capacitance
alter vwhite_scale dc = 0
alter vf1_scale dc = 0
alter vf2_scale dc = 0
alter vf3_scale dc = 0
alter vf4_scale dc = 0
alter vs1_scale dc = 0
alter vmode dc = 0
alter vreset_static dc = 1
alter vsample_static dc = 0
alter vtie dc = 1
alter vlevel dc = $&held_mean
noise v(out) vlevel dec 10 1 100meg
set integral = $curplot
setplot const
let a2_noise = {$integral}.onoise_total
noise v(out) vlevel dec 10 1 1meg
set integral = $curplot
setplot const
let a2_noise_1m = {$integral}.onoise_total
ac lin 3 0.5meg 1.5meg
meas ac hold_magnitude find vm(xdut.held) at=1meg
let hold_c = 1 / (2 * pi * 1e6 * hold_magnitude)
set response = $curplot
setplot const
let hold_c = {$response}.hold_c
alter vtie dc = 0
alter vpath dc = 1
let ktc = sqrt(boltzmann_t / hold_c)
let total = sqrt(held_raised^2 + ktc^2 + a2_noise^2)
let range_db = 20 * log10(full_scale_rms / total)
print held_mean held_rms a1_white a1_flicker_1k injection_gain white_kept hold_c
if setting = 0
let vn_held = held_raised
let vn_ktc = ktc
let vn_a2 = a2_noise
let vn_a2_1m = a2_noise_1m
let vn_rms = total
print vn_held vn_ktc vn_a2 vn_a2_1m vn_rms
else
let vn_held_fb1p = held_raised
let vn_ktc_fb1p = ktc
let vn_a2_fb1p = a2_noise
let vn_a2_1m_fb1p = a2_noise_1m
let vn_rms_fb1p = total
print vn_held_fb1p vn_ktc_fb1p vn_a2_fb1p vn_a2_1m_fb1p vn_rms_fb1p
end
let dr_db = range_db
print dr_db
let done = done + 1
else
echo "channel_noise: the transient of setting $&setting did not finish"
end
end
let setting = setting + 1
end

* inn's range, only when every setting was read
if done = wanted
let inn_min = inn_lowest
let inn_max = inn_highest
print inn_min inn_max
end

* CPU time of every analysis, for CI's log
rusage time
.endc
.end
