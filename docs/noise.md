# Noise

The channel's noise is judged on the held output, with the 1 pF sensor, the 2 pF stray capacitance at inn and 10 pF on out. ngspice has no device noise in a transient, so benches/channel_noise.sp brings the noise of A1 and of the reset switch S1 into a transient of the switching channel as sources, sized at each corner from .noise of the same channel. The held output's spread over the cycles then carries everything that reset and sampling do to that noise. The kT/C noise that S4 leaves on the hold and the follower A2's own noise are added in quadrature, because they enter after the sample.

| Term | How it enters | Printed as |
|---|---|---|
| A1, with everything else that reaches gout, referred to its input | a source in series with A1's input, in the transient | part of vn_held |
| S1's thermal noise | a current between gout and inn while reset is high, in the transient | part of vn_held |
| the hold's kT/C | sqrt(kT / C) with the hold node's capacitance, in quadrature | vn_ktc |
| A2 | .noise of out in the hold state at the held level, 1 Hz to 100 MHz, in quadrature | vn_a2 (and vn_a2_1m up to 1 MHz) |

vn_held is the rms of the held readings around their mean, raised by two standard errors, a factor 1 + 2 / sqrt(2N) for N cycles (1.25 for 32 cycles, 1.35 for 16). The printed figure is

    vn_rms = sqrt(vn_held^2 + vn_ktc^2 + vn_a2^2)

and dr_db is 20 log10(1.025 V / vn_rms), with 1.025 V the rms of a sine spanning 2.9 V. The locked row output_noise holds vn_rms at the 0.5 pF setting to 500 uV, and our own row output_noise_fb1p holds the 1 pF setting's vn_rms_fb1p to the same 500 uV. Both settings print dr_db, which the stretch row dynamic_range compares with 72 dB.

## Densities

The densities come from .noise of the channel in the amplify state held static: reset open, sample closed, a static drive and a noiseless DC path from gout to inn. The path is a behavioural conductance of 1 nS that the transient switches off. A 1 TOhm resistor does not serve, because the reset switch's junction leakage then takes inn to 0.69 V and A1's output to the rail, and a very large inductor, which is a perfect DC path, made ngspice stop the transient with "timestep too small" at its first steps.

The input of .noise is a 0 V source in series with vmid, which reaches A1's non-inverting input alone, because C2 parks on vpark (design review R6). ngspice refers the noise at gout to that source, so the input-referred density holds A1's own noise and whatever else reaches gout in this state, S3's resistance behind the parked C2 among it. The white density is the least input-referred density between 10 Hz and 100 MHz, and the flicker density at a frequency is the square of the density there less the square of the white density.

The gain from that source to gout at 10 kHz is printed as injection_gain. By hand it is 1 + (Cx + Cstray + C2 + Cin) / C1, where Cin is the capacitance that A1's inverting input adds to inn. tests/noise_channel.rs reads Cin from A1's operating point. Each device whose gate is on inn adds its gate-drain and gate-bulk capacitance, overlaps included, and the share of its gate-source capacitance that its source does not follow. A source follows its gate by gm / (gm + gmb + gds), because the bulk stays on its rail. At tt and vmid = 0.5 V the PMOS pair conducts and its sources follow by 0.755, so a quarter of its 576 fF of gate-source capacitance stays on inn, while the NMOS pair is off and its whole gate capacitance stays.

## Sources

Every random source is trrandom, which repeats under signoff's seed, with a gaussian value held for one step, 400 ns for the white part where the hold takes its value. A sequence of values held for a step T has a one-sided density of 2 sigma^2 T at low frequencies, falling as sinc^2(f T), so a white density e_n needs sigma = e_n / sqrt(2 T). At tt, e_n = 24.2 nV/rtHz gives sigma = 24.2 nV / sqrt(800 ns) = 27.0 uV.

The step keeps only part of the white noise that reaches the hold. The bench takes the hold's transfer from the vmid source out of a second .noise in the same state and computes white_kept, the share of the white noise power at the hold that the sinc^2 shape keeps. The white sigma is raised by 1 / sqrt(white_kept). At tt white_kept is 0.929 at the 0.5 pF setting and 0.892 at 1 pF, where the noise gain is lower and the loop faster. Our own row output_noise_step_kept holds it above 0.8 at every corner, so that the correction stays small.

The table was made with the first version of the bench, whose sources stepped every 400 ns through the whole cycle with trapezoidal steps.

| Step | white_kept at tt, 0.5 pF | CPU of the first version at tt, reltol 1e-4 |
|---|---|---|
| 25 ns | 0.9996 | |
| 50 ns | 0.998 | |
| 100 ns | 0.994 | |
| 200 ns | 0.978 | 257 s |
| 300 ns | 0.955 | 195 s |
| 400 ns | 0.929 | 163 s |
| 500 ns | 0.901 | |

The shares come from an .ac scratch deck of the amplify state at tt, integrated from 1 kHz, and agree with the bench's own figure at 400 ns. The CPU times are `time ngspice -b` of whole scratch runs of the bench at tt, seed 1, with the step changed, run side by side with two other ngspice runs (2026-12-23). Each step of every source is a breakpoint, after which ngspice restarts with a tenth of its last step, so the cost follows the number of steps.

The flicker part is the sum of four first-order sections with corners at 100 Hz, 1 kHz, 10 kHz and 100 kHz, each fed by a trrandom source of its own. A section fed by a density a^2 carries a^2 fc pi / 2 in all, which equals one decade of a 1/f density K / f (K ln 10) when a^2 = (2 ln 10 / pi) K / fc, that is 1.466 times the flicker density at the section's corner. The bench sets each section to 1.466 times the flicker density that .noise gives at its corner. By hand, for a 1/f density the sections a decade apart then sum to 1.466 x 0.720 = 1.055 of it at each corner and 1.466 x 0.645 = 0.946 of it halfway between, so the synthesis ripples by 5.5 % (0.23 dB) around the density. Below 100 Hz it flattens, where the 30 us between reset and sample remove it in any case. A section's source holds each value for a step T, which multiplies its density by sinc^2(f T) and takes away the tail above its corner that fills the next decade. The sections at 100 Hz, 1 kHz and 10 kHz step every 40 us, 8 us and 2 us, and by hand their sum then stays within 2 % of the sum on 400 ns steps from 100 Hz to 1 MHz. Steps of 400 us, 40 us and 4 us, tried first, lost 7 % to 8 % of the density between 3 kHz and 100 kHz. The section at 100 kHz takes its values from the slots of the windows below.

S1's noise is a current between gout and inn, gated by reset, in parallel with S1 itself, which is noiseless in a transient. Its density is sqrt(4kT / R), with R S1's resistance in the reset state. With reset closed the loop holds both ends of S1 at vmid, and a 30 nA test current into inn flows through S1 alone and moves gout, so R is the change of v(gout) - v(inn) over 30 nA between two operating points. kT comes from .noise of a plain 1 MOhm resistor in the bench, so it follows the corner's temperature. Both of S1's parts, the closed transmission gate at zero drain-source voltage and the rhigh chain, have thermal noise of 4kT / R and no flicker noise that .noise shows. At tt, R is 1.5648 MOhm and the density 1.0292e-13 A/rtHz. A first version took the density from .noise of a closed replica of the reset_switch cell in the bench, which gave 1.5649 MOhm and 1.0292e-13 A/rtHz, but a cell instantiated in the bench is simulated from its extraction, and with the extracted S1 the transient at ff_hot had not finished after 30 minutes.

Grids of different steps whose steps fall nanoseconds apart, and a source stepping within a few nanoseconds of a control edge, both stopped the transient with "timestep too small" in scratch runs. Two breakpoints a rounding error apart also cost a restart each. The controls change on a 50 ns lattice, and every grid lies 12.3 ns past it and at least 62.3 ns from every edge of reset, sample and the drive: the 400 ns grid starts at 0.5123 us, and the three flicker sections at 0.6123 us, 0.7123 us and 0.8123 us, so that no two grids that step at the same time come closer than 100 ns. A first layout of the windows below, with 2 us slots from 10.0623 us, 12.3 ns after reset closes, stopped the transient at the 1 pF setting at fs_hot and sf_hot with "timestep too small" at 110.062 us (scratch runs of 2026-12-23).

## Windows

A1's white noise and S1's noise reach the held output only shortly before reset opens and before sample opens. While reset is closed, A1 holds inn at vmid and S1's noise current flows through S1 and C1 in parallel, so the charge that S1 leaves on inn when it opens follows A1's white part and S1's current through one pole, tau = R C1: 1.56 MOhm x 0.5 pF = 0.78 us at tt at the 0.5 pF setting, 1.56 us at 1 pF. While reset is open, inn's charge stays as it is, and noise at A1's input moves gout only for as long as it lasts. While sample is open the hold keeps what it took, and while it is closed it forgets what came before within a few of S4's time constants. So these sources matter only in two windows of each cycle: the reset window, the last 10 us before reset opens, from 30.1123 us to 40.1123 us, at least 4 time constants of R C1 at every corner, and the sample window, while sample is closed, from 69.7123 us to 80.1123 us. Outside the windows they are zero.

The windows save time points. Each step of a source is a breakpoint, after which ngspice restarts with first-order integration at a tenth of its last step and needs about ten points to grow back. In the first version, whose sources stepped every 400 ns through the whole cycle, those restarts took most of the transient: 2.7 cycles at tt took 10600 time points, and 3709 with the sources' breakpoints removed (scratch runs of 2026-12-23).

Within both windows the sources keep the 400 ns grid of the first version, with the same phase at the instants where reset and sample open, so what they bring to the hold is as before, and white_kept applies as before. The 100 kHz flicker section, whose time constant is 1.6 us, takes its values from slots too, starting 4.8 us, three time constants, before each window, so its variance there has reached 99.75 % of its full value. A first layout with 2 us slots over the whole reset phase assumed that the charge on inn follows a pole at R (C1 + Cg), ten times slower; it read S1's share alone at 79.9 uV instead of 111.1 uV (`cargo test --release --locked --test noise_channel -- --nocapture`, 2026-12-23), which showed the pole to be R C1.

Each slot is a trrandom source that draws once a cycle, as its slot opens, and a behavioural current that passes it on only within its slot, gated on the time within the cycle. At the breakpoint itself a trrandom source still holds its old value and the gate is still shut, and both change in the first step after it, as a trrandom source on its own does (a scratch deck of two sources and a gate, 2026-12-23). Two more sources step where the windows close, so that every slot ends on a breakpoint. benches/noise_slots.sh writes the slot sources into benches/channel_noise.sp from benches/channel_noise.in, sign-off's rebuilt check holds the committed deck to its output, and tests/noise_bench.rs holds the slots off the control edges and the windows' ends where reset and sample open.

tests/noise_channel.rs runs the claim on the transistor channel at tt, with every source off and a pulse of 10 mV for 400 ns on A1's input in the second cycle. Within the sample window the pulse moves the mean of the two held readings by 15.07 mV; starting 0.9 us before the reset window, between the windows and after sample opens it moves it by 0.0 uV, where the test allows 1 % of the first (`cargo test --release --locked --test noise_channel -- --nocapture`, 2026-12-23; the bench prints the mean to 1 uV). A1's flicker sections other than the 100 kHz one run through the whole cycle, because the 30 us between reset and sample correlate them.

Values held for 400 ns against the pole of R C1 keep only part of S1's frozen noise, in this version as in the first. For one pole with a = 400 ns / tau, a value held from a slot's start that freezes a fraction p into the slot keeps (1 - e^(-p a))^2 + e^(-2 p a) (1 - e^-a)^2 / (1 - e^(-2a)) of sigma^2 against a / 2 for white noise of the same density. Reset opens 0.7 of the way into its slot, which keeps 0.84 of the power at the 0.5 pF setting (a = 0.51) and 0.91 at 1 pF (a = 0.26). S1's share is not raised for that, so it reads about 8 % low at the 0.5 pF setting. A1's white part in the reset window carries the same 1 / sqrt(white_kept) as in the sample window (0.93 at tt), which roughly makes up for it there.

## Static check

benches/noise_static.sp puts the same sources, sized the same way, into the same static amplify state, and compares the hold's spread with .noise (design reviews R6 and R18). It runs the transient for 1.2 ms and takes 400 samples of the hold 2.5 us apart after the first 200 us, which leaves the flicker sections time to fill. The samples are further apart than the hold's correlation time (its bandwidth is a few hundred kilohertz), so they are independent for the white part. The .noise figure is the hold's noise integrated from 1 / (400 x 2.5 us) = 1 kHz to 100 MHz, which is the band that the spread of 1 ms of samples sees. The figure is ratio_repeatable, the samples' rms over the .noise figure, and our own row output_noise_static holds it within 20 % at tt and ff_hot. The same transient with trnoise sources gives ratio_trnoise, under the stretch row output_noise_static_trnoise, because trnoise does not repeat. With 400 samples the rms carries a standard error of 3.5 %.

The check reads the hold rather than gout. gout's noise reaches well past 1 MHz, where a 400 ns step carries little, and the step is chosen for the band that reaches the hold. A first version at gout raised the white amplitude by gout's own kept share (0.58 at tt) and compared with .noise from 1 kHz to 1.25 MHz. It read 1.34 with the repeatable sources and 1.27 with trnoise at tt in a scratch run, because that share is set by noise above 1 MHz, and raising the whole white density for it overstates the band below.

## Switching bench

The transient follows the thesis timing of channel_gain. A cycle lasts 100 us and starts at the drive's rising edge. Reset is closed from 10 us to 40 us, the drive falls from 2.5 V to 1.5 V at 50 us and rises at 100 us with 1 us edges, and sample is closed from 70 us to 80 us. Every cycle steps, so the held output sits at VMID + 2 V = 2.5 V at the 0.5 pF setting and 1.5 V at 1 pF, and each cycle's reading is the held output 1 us before the next sample. The transient starts with reset and sample closed, so the operating point has a path to inn and the hold starts at the gain stage's level. The bench runs 32 cycles at the 0.5 pF setting and 16 at 1 pF (design review R19), at reltol 1e-5 with gear integration and a 400 ns maximum step, the slots' step. The 100 ns step of the other channel benches would bind outside the windows, where the truncation error sets the step; with the same seed, 2.7 cycles of an earlier layout of the windows read 405.2 uV of held rms at 400 ns and 405.9 uV at 100 ns, for 4248 time points against 5351 (scratch runs of 2026-12-23). The cycle counts are .param lines, so benches/noise_by_hand.sh can change them.

A setting whose transient does not finish, or has fewer than two cycles, prints none of its figures, and inn's range is printed only when every setting was read. tests/noise_bench.rs runs the bench as it is around a behavioural channel. A1's noise there is the thermal noise of 10 Ohm in series with its input, A2's that of 1 kOhm into the 10 pF load, C3 is 2 pF, and a pattern of plus and minus 200 uV, twice that at 1 pF, is added to the held output. Every printed term follows its closed form: the white density within 1 % of sqrt(4kT R), S1's resistance and density within 0.2 % of 1 MOhm and sqrt(4kT / 1 MOhm), the injection gains 8 and 4, C3, kT/C3 within 0.3 %, A2 up to 100 MHz and up to 1 MHz within 2 % of kT/C times (2 / pi) atan(f / fp), the raised pattern within 0.5 %, and the total and dr_db. Patterns of 395.5 uV and 388 uV print vn_rms just above and just below 500 uV. A dip of inn in either setting, in either order, is the printed inn_min, a setting that cannot be solved prints none of its figures, and one cycle is refused.

The transient's own error is part of every reading, which is why the bench runs at reltol 1e-5 like channel_gain, and with gear integration. At 1e-4, with every source off, the first version at tt spread its 32 held readings by 28.1 uV rms, and at seed 2 (`benches/noise_by_hand.sh tt 2 32 0`) the transient stopped at tt with "timestep too small" as sample closed in the first cycle. At 1e-5 that seed runs through, and six cycles at seed 1 read 155.6 uV of held rms against 162.1 uV at 1e-4, for 45.4 s of analysis against 30.8 s (scratch runs of the bench on 2026-12-23). With every source off the spread at 1e-5 is 1.4 uV (same kind of run, trapezoidal). With trapezoidal steps at 1e-5 the transient at fs_cold, seed 1, stopped with "timestep too small" at 155.7 us (`signoff sim signoff/channel.toml channel_noise --corner fs_cold --schematic`, 2026-12-23), and with gear it ran through at every corner. Gear damps fast components slightly, but the static check with gear read 0.998 at tt and 1.012 at ff_hot, as with trapezoidal steps (0.997 and 1.010), so the damping is well under the check's 3.5 % standard error in the band that reaches the hold. Gear at 1e-4 was tried for its time on the first version: it read within 2 % of 1e-5 at seven corners, but at ff_cold it read 670.6 uV against 287.0 uV and took 637 s, and with every source off it had not passed 44 us at ff_cold after 7 minutes (scratch runs of 2026-12-23), so the bench stays at 1e-5. Every node has a 1 TOhm shunt (rshunt). Without it the operating point of the 1 pF setting at sf_cold failed in sign-off with a singular matrix at a node of S1's resistor chain, which floats between the open gate and inn, and ngspice's gmin and source stepping both failed (the whole sign-off under `taskset -c 0,1 bash .ci/run` on a clean clone, 2026-12-23). The same deck ran through in scratch runs with the kit's own start-up file, which loads the OSDI models in another order than signoff's, so the matrix was only just singular; with the shunt the warning is gone, and two cycles at sf_cold read 667.42 uV against 667.50 uV without it. The shunt carries 2.5 V / 1 TOhm = 2.5 pA off the hold, 0.1 mV a cycle, the same in every cycle. With every source off the windowed bench at tt spreads its 32 readings by 0.37 uV rms (`benches/noise_by_hand.sh tt 1 32 0 quiet`, 2026-12-23, before the shunt).

## A2's noise

A2 is a follower whose input sits on the hold, so its own noise reaches out unfiltered up to its bandwidth. With attempt 10 of the op-amp, .noise of the hold state at 2.5 V gave 341 uV at tt from 1 Hz to 100 MHz and only 22 uV up to 1 MHz, with a peak of about 78 nV/rtHz near 48 MHz. That alone took the total at ff_hot to 507 uV, past the row, in a first run of this bench (`signoff sim signoff/channel.toml channel_noise --corner ff_hot --schematic` on 2026-12-23).

The peak was traced in scratch decks of the follower by differences, because ngspice's per-device noise for the kit's OSDI devices has been found wrong. Each device group in turn was replaced by a noiseless linear copy of itself at its operating point (its DC current, gm, gmb, gds and charge matrix), once with only that group removed and once with only that group left. At tt and 2.5 V, of 347.5 uV between 10 MHz and 100 MHz:

| Group | Band noise without it | Band noise of it alone |
|---|---|---|
| cascode bias diodes and their feeds (bm2, bpcd, bm3, bncd) | 219 uV | 276 uV |
| cascodes (pca, pcb, nca, ncb) | 300 uV | 184 uV |
| class-AB diode stacks | 341 uV | 68 uV |
| every other group | 344 uV or more | 50 uV or less |

The cascode gate nodes bpc and bnc each hang on one diode of 2.5 uA, about 100 kOhm with nothing else on them. The Miller capacitors hold the cascodes' sources to the output at high frequency, so a cascode gate acts as a common-source input into the output gates outside the main loop (a volt on bnc gave 1.2 V at out at 40 MHz), and the floating gates put a notch and a lightly damped hump near 40 MHz into the loop, which raised the cascodes' own noise as well. The same split held at 1.5 V and 0.5 V and at ff_hot and ss_hot. docs/opamp.md gives the cure that we took and its cost on the op-amp's rows.

| Attempt | 10 to 100 MHz at tt, 2.5 V | 1 Hz to 100 MHz at tt / ff_hot | Follower margin at ff_hot, 1.65 V |
|---|---|---|---|
| attempt 10 | 348 uV | 356 / 350 uV | 68.8 deg |
| 1 pF from bpc to vdd and from bnc to vss | 159 uV | 168 / 175 uV | 66.0 deg |
| the same, and the NMOS cascodes 0.5 um long | 120 uV | 133 / 145 uV | 68.3 deg |
| the same, with the NMOS cascodes twice as wide | 112 uV | 125 / 138 uV | 68.6 deg |

These are scratch decks of the follower on an ideal input source with the loop broken at DC through 1 TOhm for the margin (2026-12-23). The first is now in the design through `leasizer size` ([opamp.decoupling] in design/channel.toml, attempt 11 in docs/opamp.md), and every op-amp row holds on the schematic with it. The shorter NMOS cascodes take a further quarter off, but leave ncb 0.16 V to 0.19 V of drain-source voltage at ff_hot, and are left for a later step. A series resistor in the Miller capacitors raised the noise (174 uV at 500 Ohm), and an RC on the output, another split of the Miller capacitors and capacitance on the output gates removed less than the decoupling.

## Results

From scratch runs of the committed bench at every corner on 2026-12-23, seed 1 as in sign-off, each the corner's header from the run.sp that signoff writes followed by benches/channel_noise.sp, run with signoff's start-up file, on the schematic. Figures in uV, dr_db in dB.

| Corner | vn_held | vn_ktc | vn_a2 | vn_a2_1m | vn_rms | dr_db | vn_held_fb1p | vn_a2_fb1p | vn_rms_fb1p | dr_db at 1 pF | white_kept, 0.5 / 1 pF |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 279.7 | 40.0 | 163.2 | 21.9 | 326.3 | 69.94 | 158.0 | 175.5 | 239.6 | 72.63 | 0.929 / 0.891 |
| ss_hot | 279.3 | 42.1 | 174.6 | 25.6 | 332.1 | 69.79 | 165.9 | 184.9 | 252.0 | 72.19 | 0.945 / 0.913 |
| ss_cold | 199.3 | 33.9 | 141.5 | 18.6 | 246.8 | 72.37 | 121.8 | 152.9 | 198.5 | 74.26 | 0.949 / 0.923 |
| ff_hot | 403.7 | 45.3 | 171.2 | 24.6 | 440.8 | 67.33 | 198.4 | 176.7 | 269.5 | 71.61 | 0.900 / 0.845 |
| ff_cold | 273.0 | 36.6 | 147.4 | 18.0 | 312.4 | 70.32 | 144.1 | 158.3 | 217.2 | 73.48 | 0.904 / 0.858 |
| sf_hot | 327.2 | 43.7 | 172.8 | 25.5 | 372.6 | 68.79 | 179.8 | 181.7 | 259.4 | 71.94 | 0.927 / 0.886 |
| sf_cold | 226.2 | 35.3 | 144.9 | 18.7 | 271.0 | 71.56 | 131.8 | 155.6 | 207.0 | 73.90 | 0.931 / 0.898 |
| fs_hot | 329.7 | 43.7 | 176.2 | 24.8 | 376.4 | 68.71 | 181.0 | 185.4 | 262.8 | 71.82 | 0.927 / 0.886 |
| fs_cold | 226.6 | 35.3 | 144.9 | 18.2 | 271.3 | 71.55 | 132.1 | 155.0 | 206.7 | 73.91 | 0.932 / 0.898 |

output_noise holds at every corner, at worst 440.8 uV at ff_hot, and output_noise_fb1p at worst 269.5 uV, also at ff_hot. inn stays between 0.447 V and 0.550 V. The stretch row dynamic_range is missed at seven corners at the 0.5 pF setting, at worst 67.33 dB at ff_hot against 72 dB. A2's own noise (143 uV to 186 uV, nearly all above 1 MHz) and the held term would each have to fall by about half to reach 72 dB, 257 uV in all. The injection gain is 9.12 at tt and 9.90 at ff_hot at the 0.5 pF setting.

The first version of the bench, with its sources stepping every 400 ns through the whole cycle, read 396.4 uV at ff_hot and 302.7 uV at tt at seed 1. A change of the sources changes the draw that a seed gives, and the spread over seeds below, about 7 % of the figure at 32 cycles, covers the difference. The 1 pF setting read lower with the windows at every corner at seed 1 (158.0 uV of vn_held at tt against 221.4 uV); with 16 cycles its figure carries a standard error of 18 %, and at seeds 2 to 4 the two versions read the same 111 uV of held rms at tt on average at the 1 pF setting (114.1, 130.6 and 88.3 uV before, 109.5, 101.0 and 122.8 uV with the windows), so the first version's seed 1 drew high. S1's share alone at the 0.5 pF setting, 32 cycles, read 111.1, 101.1 and 92.0 uV before and 81.8, 100.8 and 104.4 uV with the windows at seeds 1 to 3 (scratch runs of both benches at tt on 2026-12-23, before the shunt).

On one core of its own, with CI's run on two other cores, the bench took 217 s of analysis at tt, against 314 s for the first version at reltol 1e-5 with gear (the run.sp of each at tt, 2026-12-23). In the whole sign-off under `taskset -c 0,1 bash .ci/run` on a clean clone (2026-12-23), channel_noise took 223 s to 297 s of analysis a corner, against 335 s to 422 s for the first version, and noise_static 181 s and 192 s; that CI took 3185 s in all, against 3642 s with the first version, and failed only at sf_cold, where the shunt above was then added. The bench is therefore over the 3 CPU-minutes a corner that design review R7 sets for the extracted channel, and over the plan's 2.5, already on the schematic. The windows cut the source steps from 250 to about 155 a cycle. Of what is left, the 10 kHz section's 2 us grid brings 50 steps a cycle, the 100 kHz section's lead before each window 24, and the reset window's first 4 us 10; a 4 us grid for the 10 kHz section, which loses 7 % of the flicker density between 30 kHz and 100 kHz, a reset window of 6 us, still 2.6 time constants of R C1 at the slowest corner, and no lead, which leaves the 100 kHz section at about 85 % of its variance where the hold takes its value, would take off about half of them. None of these is made yet.

## Static check results

| Corner | ratio_repeatable | ratio_trnoise |
|---|---|---|
| tt | 0.995 | 0.924 |
| ff_hot | 0.989 | 0.935 |

From the whole sign-off of 2026-12-23 under `taskset -c 0,1 bash .ci/run` on a clean clone; scratch runs of the same bench read the same ratio_repeatable, and 0.975 and 1.030 for trnoise. With its first flicker steps the check read 0.998 and 1.012. The ratio moves from seed to seed by more than the 3.5 % that white noise alone would leave, because the flicker sections hold few independent values in 1 ms: at tt the first version read 0.875 and 0.953 at seeds 2 and 3, and the version with flicker steps of 400 us, 40 us and 4 us read 1.024 and 0.992. trnoise's figure is a new draw in every run.

## Hand checks

tests/noise_channel.rs runs the bench at tt. The injection gain reads 9.1215 against 9.0043 by hand at the 0.5 pF setting and 4.5617 against 4.5021 at 1 pF, with 505.6 fF of A1 input capacitance from its operating point and units of 125.12 fF. The hold node's capacitance reads 2595.7 fF against 2002.0 fF of C3 and 565.4 fF of A2's input capacitance at 2.498 V, and kT/C3 is sqrt(kT / C) of that capacitance. With A1's sources off, S1 alone leaves 81.6 uV of held rms over 32 cycles against sqrt(kT / Cf) = 91.0 uV (the test allows 30 %; `cargo test --release --locked --test noise_channel -- --nocapture`, 2026-12-23), and seeds 2 and 3 read 100.8 and 104.4 uV in scratch runs of the bench before the shunt. The windows' test is in "Windows" above.

## Spread over seeds and the long run

`make noise-seeds` (2026-12-23) gave vn_rms at the 0.5 pF setting of 326.3, 320.8, 309.1, 362.3 and 274.2 uV at tt for seeds 1 to 5, a mean of 318.5 uV and a standard deviation of 31.8 uV, and 440.8, 437.2, 393.9, 493.5 and 342.7 uV at ff_hot, a mean of 421.6 uV and a standard deviation of 56.5 uV. Each figure carries the raise by two standard errors. The CI figure, seed 1, is 1.05 standard deviations under 500 uV at ff_hot and 5.5 at tt, so at ff_hot the row's margin is about one spread: a seed of five came within 6.5 uV of the row. The first version read 295.3 uV on average at tt (standard deviation 20.3 uV, trapezoidal steps at 1e-5) and 387.4 uV at ff_hot (24.7 uV, the earlier bench at 1e-4), 8 % and 9 % under the windowed bench, which is 1.4 and 1.2 standard errors of the difference, so five seeds do not tell whether the two differ.

The run of 256 cycles at tt, seed 1 (`make noise-long`, 2026-12-23), read 200.1 uV of held rms against 223.8 uV over its first 32 cycles, which are the CI run's, inside the 32-cycle figure's two standard errors (25 %), and its vn_rms of 275.1 uV is under the CI figure of 326.3 uV. It took 1087 s of analysis time with up to nine other runs sharing eight cores.
