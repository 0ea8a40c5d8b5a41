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

Every random source is trrandom, which repeats under signoff's seed, with a gaussian value held for one step of 400 ns. A sequence of values held for a step T has a one-sided density of 2 sigma^2 T at low frequencies, falling as sinc^2(f T), so a white density e_n needs sigma = e_n / sqrt(2 T). At tt, e_n = 24.2 nV/rtHz gives sigma = 24.2 nV / sqrt(800 ns) = 27.0 uV.

The step keeps only part of the white noise that reaches the hold. The bench takes the hold's transfer from the vmid source out of a second .noise in the same state and computes white_kept, the share of the white noise power at the hold that the sinc^2 shape keeps. The white sigma is raised by 1 / sqrt(white_kept). At tt white_kept is 0.929 at the 0.5 pF setting and 0.892 at 1 pF, where the noise gain is lower and the loop faster. Our own row output_noise_step_kept holds it above 0.8 at every corner, so that the correction stays small.

| Step | white_kept at tt, 0.5 pF | CPU of the bench at tt |
|---|---|---|
| 25 ns | 0.9996 | |
| 50 ns | 0.998 | |
| 100 ns | 0.994 | |
| 200 ns | 0.978 | 257 s |
| 300 ns | 0.955 | 195 s |
| 400 ns | 0.929 | 163 s |
| 500 ns | 0.901 | |

The shares come from an .ac scratch deck of the amplify state at tt, integrated from 1 kHz, and agree with the bench's own figure at 400 ns. The CPU times are `time ngspice -b` of whole scratch runs of the bench at tt, seed 1, with the step changed, run side by side with two other ngspice runs (2026-12-23). Each step of every source is a breakpoint, after which ngspice restarts with a tenth of its last step, so the cost follows the number of steps.

The flicker part is the sum of four first-order sections with corners at 100 Hz, 1 kHz, 10 kHz and 100 kHz, each fed by a trrandom source of its own. A section fed by a density a^2 carries a^2 fc pi / 2 in all, which equals one decade of a 1/f density K / f (K ln 10) when a^2 = (2 ln 10 / pi) K / fc, that is 1.466 times the flicker density at the section's corner. The bench sets each section to 1.466 times the flicker density that .noise gives at its corner. By hand, for a 1/f density the sections a decade apart then sum to 1.466 x 0.720 = 1.055 of it at each corner and 1.466 x 0.645 = 0.946 of it halfway between, so the synthesis ripples by 5.5 % (0.23 dB) around the density. Below 100 Hz it flattens, where the 30 us between reset and sample remove it in any case.

S1's noise is a current between gout and inn, gated by reset, in parallel with S1 itself, which is noiseless in a transient. Its density is sqrt(4kT / R), with R S1's resistance in the reset state. With reset closed the loop holds both ends of S1 at vmid, and a 30 nA test current into inn flows through S1 alone and moves gout, so R is the change of v(gout) - v(inn) over 30 nA between two operating points. kT comes from .noise of a plain 1 MOhm resistor in the bench, so it follows the corner's temperature. Both of S1's parts, the closed transmission gate at zero drain-source voltage and the rhigh chain, have thermal noise of 4kT / R and no flicker noise that .noise shows. At tt, R is 1.5648 MOhm and the density 1.0292e-13 A/rtHz. A first version took the density from .noise of a closed replica of the reset_switch cell in the bench, which gave 1.5649 MOhm and 1.0292e-13 A/rtHz, but a cell instantiated in the bench is simulated from its extraction, and with the extracted S1 the transient at ff_hot had not finished after 30 minutes.

All sources step on one grid, which starts at 0.5123 us. Grids of different steps, whose steps fall nanoseconds apart, and a source stepping within a few nanoseconds of a control edge both stopped the transient with "timestep too small" in scratch runs. The controls change on a 50 ns lattice, so the grid keeps at least 12.3 ns from every edge.

trnoise does not repeat under a seed in ngspice 45, so a figure from it would be a random draw (design review R18). It serves only in the static check below, with the same white amplitude (trnoise interpolates between its values, which leaves the low-frequency density at 2 NA^2 NT) and with its own 1/f generator. We take that generator's one-sided density as NAMP^2 / (pi f) for an exponent of 1, well below 1 / NT, so NAMP = sqrt(pi K), with K the flicker density at 1 kHz times 1 kHz. The static check holds the whole trnoise figure to .noise, but the 1/f part is a small share of it, so that check says little about this factor.

## Static check

benches/noise_static.sp puts the same sources, sized the same way, into the same static amplify state, and compares the hold's spread with .noise (design reviews R6 and R18). It runs the transient for 1.2 ms and takes 400 samples of the hold 2.5 us apart after the first 200 us, which leaves the flicker sections time to fill. The samples are further apart than the hold's correlation time (its bandwidth is a few hundred kilohertz), so they are independent for the white part. The .noise figure is the hold's noise integrated from 1 / (400 x 2.5 us) = 1 kHz to 100 MHz, which is the band that the spread of 1 ms of samples sees. The figure is ratio_repeatable, the samples' rms over the .noise figure, and our own row output_noise_static holds it within 20 % at tt and ff_hot. The same transient with trnoise sources gives ratio_trnoise, under the stretch row output_noise_static_trnoise, because trnoise does not repeat. With 400 samples the rms carries a standard error of 3.5 %.

The check reads the hold rather than gout. gout's noise reaches well past 1 MHz, where a 400 ns step carries little, and the step is chosen for the band that reaches the hold. A first version at gout raised the white amplitude by gout's own kept share (0.58 at tt) and compared with .noise from 1 kHz to 1.25 MHz. It read 1.34 with the repeatable sources and 1.27 with trnoise at tt in a scratch run, because that share is set by noise above 1 MHz, and raising the whole white density for it overstates the band below.
