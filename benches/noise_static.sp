* noise_static: the channel_noise sources against .noise in the static amplify state

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias 10u
vpark vpark 0 0.5
xdut vdd vss ibias vmid vpark inn gout out reset sample fbsel channel

* 1 pF sensor, the 2 pF stray at inn and the output load
cx drive inn 1p
cp inn 0 2p
cload out 0 10p
vdrive drive 0 2.5

* amplify state held static: reset open, sample closed, 0.5 pF setting, and a noiseless
* DC path from gout to inn
vreset reset 0 0
vsample sample 0 {vdd}
vfbsel fbsel 0 0
bpath gout inn i = 1n * v(gout, inn)

* the hold node, copied to a node of the bench for sampling
eheld held_copy 0 xdut.held 0 1

* the repeatable sources of channel_noise and trnoise's own, each scaled from .noise
vmid vmid_clean 0 0.5
vinjection vmid_injection vmid_clean dc 0 ac 1
bnoise vmid vmid_injection v = v(white) * v(white_scale) + v(f1) * v(f1_scale) + v(f2) * v(f2_scale) + v(f3) * v(f3_scale) + v(f4) * v(f4_scale) + v(trnoise_white) * v(trnoise_white_scale) + v(trnoise_flicker) * v(trnoise_flicker_scale)

* steps as in channel_noise: the white part and the 100 kHz section every 400 ns, as in
* its sample window, and the other sections on their own offset grids
.param step = 400n
.param start = 0.5123u
vwhite white 0 dc 0 trrandom(2 {step} {start} 1 0)
vwhite_scale white_scale 0 0
.param tau1 = 1.5915494m tau2 = 159.15494u tau3 = 15.915494u tau4 = 1.5915494u
vf1_in f1_in 0 dc 0 trrandom(2 40u {start + 300n} 1 0)
rf1 f1_in f1 1k
cf1 f1 0 {tau1 / 1k}
vf1_scale f1_scale 0 0
vf2_in f2_in 0 dc 0 trrandom(2 8u {start + 100n} 1 0)
rf2 f2_in f2 1k
cf2 f2 0 {tau2 / 1k}
vf2_scale f2_scale 0 0
vf3_in f3_in 0 dc 0 trrandom(2 2u {start + 200n} 1 0)
rf3 f3_in f3 1k
cf3 f3 0 {tau3 / 1k}
vf3_scale f3_scale 0 0
vf4_in f4_in 0 dc 0 trrandom(2 {step} {start} 1 0)
rf4 f4_in f4 1k
cf4 f4 0 {tau4 / 1k}
vf4_scale f4_scale 0 0

* trnoise: white of 1 V rms a step, and 1/f of unit amplitude
vtrnoise_white trnoise_white 0 dc 0 trnoise(1 {step} 0 0)
vtrnoise_white_scale trnoise_white_scale 0 0
vtrnoise_flicker trnoise_flicker 0 dc 0 trnoise(0 {step} 1 1)
vtrnoise_flicker_scale trnoise_flicker_scale 0 0

* the tolerance and method of channel_noise
.option reltol=1e-5 method=gear

.control
set num_threads=1
setplot const
let step_s = 400e-9
let sections = vector(4)
let sections[0] = 100
let sections[1] = 1e3
let sections[2] = 1e4
let sections[3] = 1e5
let section_steps = vector(4)
let section_steps[0] = 40e-6
let section_steps[1] = 8e-6
let section_steps[2] = 2e-6
let section_steps[3] = step_s

* 400 samples 2.5 us apart, after 200 us for the flicker sections to build up
let spacing = 2.5e-6
let first = 80
let samples = 400
let stop = (first + samples) * spacing
let lowest_frequency = 1 / (samples * spacing)

* A1's noise referred to vmid
noise v(gout) vinjection dec 10 10 100meg
setplot previous
set spectrum = $curplot
setplot const
let density = {$spectrum}.inoise_spectrum
let points = {$spectrum}.frequency

* the hold's noise and its transfer from vmid, and its noise over the band that the
* samples see
noise v(xdut.held) vinjection dec 10 10 100meg
setplot previous
set spectrum = $curplot
setplot const
let held_gain = {$spectrum}.onoise_spectrum / {$spectrum}.inoise_spectrum
noise v(xdut.held) vinjection dec 10 $&lowest_frequency 100meg
set integral = $curplot
setplot const
let noise_figure = {$integral}.onoise_total

* source amplitudes as in channel_noise
let white = vecmin(density)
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
let count = length(points)
let lower = points[0, count - 2]
let upper = points[1, count - 1]
let gain_power = held_gain^2
let x = pi * points * step_s
let kept_power = gain_power * (sin(x) / x)^2
let full_part = (upper - lower) * (gain_power[0, count - 2] + gain_power[1, count - 1])
let kept_part = (upper - lower) * (kept_power[0, count - 2] + kept_power[1, count - 1])
let white_kept = mean(kept_part) / mean(full_part)
let white_scale = white / sqrt(2 * step_s * white_kept)
let flicker_1k = density[at_section[1]]^2 - white^2
let section_scales = vector(4)
let k = 0
while k < 4
let flicker = density[at_section[k]]^2 - white^2
if flicker < 0
let flicker = 0
end
let section_scales[k] = sqrt(2 * log(10) / pi * flicker / (2 * section_steps[k]))
let k = k + 1
end

* trnoise's 1/f sequence has a one-sided density of amp^2 / (pi f) at alpha = 1
let trnoise_flicker_scale = sqrt(pi * flicker_1k * 1e3)

* repeatable sources
alter vwhite_scale dc = $&white_scale
let scale = section_scales[0]
alter vf1_scale dc = $&scale
let scale = section_scales[1]
alter vf2_scale dc = $&scale
let scale = section_scales[2]
alter vf3_scale dc = $&scale
let scale = section_scales[3]
alter vf4_scale dc = $&scale
tran $&spacing $&stop 0 100n
linearize v(held_copy)
let reached = time[length(time) - 1]
let picked = v(held_copy)[first, first + samples - 1]
let average = mean(picked)
let spread = sqrt(mean((picked - average)^2) * samples / (samples - 1))
set run = $curplot
setplot const
let run_reached = {$run}.reached
if run_reached > stop - 1e-9
let repeatable_rms = {$run}.spread
let ratio_repeatable = repeatable_rms / noise_figure
print noise_figure repeatable_rms white_kept
print ratio_repeatable
else
echo "noise_static: the transient with the repeatable sources did not finish"
end

* trnoise
alter vwhite_scale dc = 0
alter vf1_scale dc = 0
alter vf2_scale dc = 0
alter vf3_scale dc = 0
alter vf4_scale dc = 0
alter vtrnoise_white_scale dc = $&white_scale
alter vtrnoise_flicker_scale dc = $&trnoise_flicker_scale
tran $&spacing $&stop 0 100n
linearize v(held_copy)
let reached = time[length(time) - 1]
let picked = v(held_copy)[first, first + samples - 1]
let average = mean(picked)
let spread = sqrt(mean((picked - average)^2) * samples / (samples - 1))
set run = $curplot
setplot const
let run_reached = {$run}.reached
if run_reached > stop - 1e-9
let trnoise_rms = {$run}.spread
let ratio_trnoise = trnoise_rms / noise_figure
print trnoise_rms
print ratio_trnoise
else
echo "noise_static: the transient with trnoise did not finish"
end

* CPU time of every analysis, for CI's log
rusage time
.endc
.end
