# Switches

The channel has four switches, and all of them are transmission gates of one hv NMOS and one hv PMOS. Reset switch S1 shorts the feedback of A1 while the drive is high. S2 joins C2 to the gain-stage output when FBSEL is high, and S3 parks C2's free plate on vpark when FBSEL is low. Sample switch S4 puts the gain-stage output on the hold capacitor C3. S2 and S3 are one cell, so three switch cells are drawn.

| Switch | Cell | Gate (NMOS, PMOS) | In series | On-resistance, least to worst | Channel charge (NMOS, PMOS) |
|---|---|---|---|---|---|
| S1 | reset_switch | 0.3/0.45 um, 0.3/0.4 um | 16 rhigh segments, 0.5 um x 30 um | 1.03 MOhm to 2.30 MOhm | 1.7 fC, 1.5 fC |
| S2, S3 | feedback_switch | 1.98/0.45 um, 3.96/0.4 um | none | 522 Ohm to 3.17 kOhm | 11.4 fC, 20.3 fC |
| S4 | sample_switch | 0.3/0.45 um, 0.3/0.4 um | 13 rhigh segments, 0.5 um x 5 um | 147 kOhm to 346 kOhm | 1.7 fC, 1.5 fC |

The on-resistance runs over all nine corners, from 0.2 V to 3.1 V at 3.3 V and from 0.2 V to 2.935 V at 3.135 V, in 50 mV steps. The least is at ff_hot or ff_cold at 0.2 V and the worst at ss_hot or ss_cold near 2.05 V at 3.135 V, where both devices of a gate are weakest. The channel charge is W L Cox (VGS - Vt) of each device at its full gate drive at tt, with Cox taken from the tables' gate capacitance of a 5 um device. These figures come from `leasizer size` on the tables of the full sweep (VDS and VSB of docs/gmid.md, 2026-12-23) and the committed design file.

## How a switch is sized

A gate's on-resistance follows the thesis's equation 3.8, R = L / (mu Cox W (VGS - Vt)), with mu Cox and Vt fitted to the tables' triode curves (VDS = 0.1 V) at the gate's length and at its VSB, interpolated between the swept VSB (0 V to 2 V in seven steps). The NMOS sees VGS = vdd - level and VSB = level, and the PMOS VSG = level and VSB = vdd - level. The law only holds from 0.5 V above threshold, where its fit starts, so below that a device is counted with the tables' own triode current instead. Near mid-rail at 3.135 V both devices of a minimum gate are below their fits at ss_cold, and without the tables' current the law would predict no conduction at all there.

The rhigh segments follow the kit's model: the sheet resistance of the corner's resistor section (1020, 1360 or 1700 Ohm per square), the temperature terms about 27 C (-2300 ppm/K and 2.1 ppm/K2), a width of the drawn width less 80 nm (40 nm in the kit's subcircuit and 40 nm more from the model's xw), and a head of 80e-6 Ohm m over the width at each end. A segment swings 2.2 times from ff_hot to ss_cold. A gate swings four to six times over the same range.

Each switch has its own target in design/channel.toml, and `leasizer size` writes the result into design/sizes.toml:

- S2 and S3 are static in use, because FBSEL is a setting, so their charge is of no concern. Their on-resistance puts a pole with C2 into the feedback, and we keep it at 100 MHz or more, ten times a 10 MHz crossover. That asks for 3.18 kOhm at the worst point. Settling C2 to 0.01 % in 10 us would allow 1.45 MOhm, so the pole sets the size. The lengths are the minimum and the PMOS is twice the NMOS.
- S4 must settle C3 (2 pF) to 0.01 % in the 10 us sample, which allows 543 kOhm. With the law's tolerance of 1.5 the worst point may be 362 kOhm. Its on-resistance with C3 also sets how much of A1's noise above a few hundred kHz is sampled, so S4 is made as slow as that allows. A gate made slow by its length (0.3 um and 0.6 um wide, 5 um long) reached 335 kOhm at its worst point but 33 kOhm at its best, and its channel holds 17.5 fC and 35.0 fC. Both devices' charge rises with the output level in the same sense, so about 5 mV/V would be injected onto C3, a 0.5 % gain error. A minimum gate with rhigh in series holds 1.7 fC and 1.5 fC, and spreads only 2.4 times. We therefore use the minimum gate and 13 segments of 5 um, centred on a log scale in a window of 140 kOhm to 362 kOhm. S4 may not be slowed past the hold's memory either (design review R22). In a falling cycle the hold comes down up to 2.45 V in the 10 us sample and may keep no more than 30 uV of the level before, so R C3 <= 10 us / ln(2.45 V / 30 uV) with C3 at its slow corner (2.2 pF), which allows 401.9 kOhm. The targets hold_step_v and hold_memory_v in design/channel.toml put that bound into S4's window beside the settling bound, and the sizing takes the lesser of the two, so no later change of the targets can slow S4 past it. Today the settling bound (362 kOhm) is the lesser, and the worst point is 346 kOhm. tests/switches.rs holds the bound to the hand figure of 401.9 kOhm, takes the least of the settling, memory and own bounds in either order, refuses half a memory target or a memory above its step, and refuses the sized S4 (worst 346 kOhm over the nine corners) against a memory bound of 340 kOhm while it accepts it against 350 kOhm. channel_gain checks the memory itself (docs/channel.md).
- S1 is a minimum gate with 16 segments of 30 um, centred in the reset window below.

## The reset window

S1 bridges C1 while the loop holds inn, so its on-resistance puts a pole and a zero into the reset loop. `leasizer reset-window` (make reset-window) sweeps S1 as an ideal resistor from 300 Ohm to 3 MOhm in benches/reset_window.sp. The sweep runs at ff_cold, tt and ss_hot, at 0.2 V, 1.65 V, 2.935 V and 3.1 V, and at both settings, with our op-amp from cells/opamp.spice, Cx = 1.1 pF, the 2 pF stray and the 10 pF load. At each point it gives the loop's phase margin and the frozen reset noise. That noise is the .noise of v(out) - v(inn) (Cg + Cf) / Cf in the reset state, integrated from 10 kHz to 1 GHz, where Cg is all capacitance from inn to AC grounds. Noise slower than the 10 kHz drive is common to the reset and the sample and largely cancels. The full result is docs/reset_window.txt, and the worst of each resistance is below.

| S1 | 0.5 pF: least margin | 0.5 pF: most frozen noise | 1 pF: least margin | 1 pF: most frozen noise |
|---|---|---|---|---|
| 300 Ohm | 63.2 deg | 2391 uV | 64.1 deg | 1050 uV |
| 1 kOhm | 53.6 deg | 1835 uV | 55.7 deg | 804 uV |
| 3 kOhm | 41.2 deg | 1283 uV | 45.6 deg | 550 uV |
| 10 kOhm | 31.1 deg | 838 uV | 39.8 deg | 347 uV |
| 30 kOhm | 29.0 deg | 593 uV | 42.7 deg | 236 uV |
| 100 kOhm | 33.8 deg | 404 uV | 53.5 deg | 162 uV |
| 300 kOhm | 45.2 deg | 282 uV | 69.5 deg | 126 uV |
| 600 kOhm | 56.1 deg | 232 uV | 77.5 deg | 115 uV |
| 1 MOhm | 64.9 deg | 206 uV | 81.1 deg | 110 uV |
| 1.5 MOhm | 71.3 deg | 191 uV | 83.0 deg | 107 uV |
| 2 MOhm | 75.2 deg | 183 uV | 83.9 deg | 105 uV |
| 3 MOhm | 79.5 deg | 175 uV | 84.6 deg | 103 uV |

Only a switch of 300 Ohm or less or one of 600 kOhm or more keeps 55 degrees at the 0.5 pF setting. The low one leaves 2.4 mV frozen and needs a gate hundreds of micrometres wide, so S1 sits in the high branch. The reset must settle to 0.01 % in 30 us with a time constant of S1 times Cf, since the loop holds inn, so at the 1 pF setting S1 may reach 3.26 MOhm. We chose the window 0.8 MOhm to 3.0 MOhm, which leaves margin at both ends. Over it the frozen noise is at most 206 uV at the 0.5 pF setting and 110 uV at 1 pF. The sized S1 spans 1.03 MOhm to 2.30 MOhm.

The noise estimate is checked against a hand figure in tests/reset_window.rs. At tt, 1.65 V and the 0.5 pF setting with S1 at 2 MOhm, S1's own share of the frozen noise is 94.6 uV, against sqrt(kT/Cf) = 91.0 uV. A factor of 1.1 is allowed, because the loop does not hold inn perfectly up to S1's pole. The whole frozen noise at that point is 167.8 uV, and the rest is A1's.

## The reset loop with the sized switches

benches/opamp_loop.sp closes the reset loop through the drawn cells' circuits: reset_switch across C1 and two feedback_switch cells for S2 and S3 (docs/opamp.md). `signoff run signoff/channel.toml --only spec -v` on 2026-12-23 ran it at all nine corners and every locked level, at 3.3 V and at both supply ends, in 137 runs:

| Loop | Least margin | Where | Most |
|---|---|---|---|
| reset, 0.5 pF | 68.13 deg | ff_hot, 0.2 V, 3.135 V | 79.50 deg |
| reset, 1 pF | 81.26 deg | ff_hot, 2.935 V, 3.135 V | 85.75 deg |
| follower | 65.91 deg | ff_cold, 1.8 V | 82.60 deg |
| charge amplifier | 84.50 deg | ff_cold, 1.8 V | 88.24 deg |

The reset loop at 0.5 pF is weakest at ff_hot and 0.2 V, where S1 is least (1.03 MOhm). The window study, which ran ff_cold, tt and ss_hot only, kept 64.9 degrees at worst with 1 MOhm (ss_hot, 0.2 V). At ss_hot the sized S1 is well above 1 MOhm, and the loop there keeps more than 68 degrees.

## Predictions against ngspice

tests/switches.rs compares the predicted on-resistance with ngspice's small-signal resistance of the committed switch cell, closed, with both ends at the level, at tt and 3.3 V. It fails beyond a factor of 1.5. The gates of S1 and S4 are also compared on their own, because their resistors hide them.

| Case | 0.2 V | 1.65 V | 3.1 V |
|---|---|---|---|
| feedback_switch | 713 Ohm, ngspice 768 Ohm | 1437 Ohm, ngspice 1311 Ohm | 1256 Ohm, ngspice 1252 Ohm |
| reset_switch | 1.564 MOhm, ngspice 1.564 MOhm | 1.570 MOhm, ngspice 1.570 MOhm | 1.576 MOhm, ngspice 1.573 MOhm |
| its gate alone | 4.70 kOhm, ngspice 4.99 kOhm | 10.7 kOhm, ngspice 10.1 kOhm | 16.5 kOhm, ngspice 13.3 kOhm |
| sample_switch | 219.3 kOhm, ngspice 219.6 kOhm | 225.3 kOhm, ngspice 224.8 kOhm | 231.1 kOhm, ngspice 227.9 kOhm |

The largest departure is the minimum gate at 3.1 V, 1.24 times ngspice, where only its PMOS conducts. The resistor's corner and temperature terms are held to the kit within 2 % at ss_cold and ff_hot on one 30 um segment. That test found the model's second 40 nm of width loss, which had made every resistor 9 % low.
