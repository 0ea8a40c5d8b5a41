# Design-review findings

This is our table of the faults found in the plan, with the test or run that covers each and where it stands. The first review is the document "Design review of the plan" (findings R1 to R11 and its lesser points), R12 to R17 are its section "Review of the op-amp, switch and channel steps", and R18 to R22 its section "Review of the op-amp repair, noise and op-amp layout steps". The second review came as a list of cases from a reading of the plan and the specification. A finding is built when its test or run exists and passes in CI; otherwise the step of the plan that builds it is named. Step numbers are those of the plan's order of work.

## First review

| Finding | Covered by | State |
|---|---|---|
| R1, follower rows judged with the charge amplifier's loop | opamp_loop prints a0_db and gbw_hz from the follower only and pm_deg from the follower, the charge-amplifier loop and the reset loop at both settings; tests/loop_probe.rs holds the probe to loops of known closed form within 1 % and 1 degree, a probe in the wrong sense prints nothing, and a loop whose operating point moves is not measured | built |
| R2, 35 mV headroom at 3.135 V | opamp_loop over the locked levels, on the schematic at every corner (worst 78.9 dB, docs/opamp.md); the leasizer prediction at the top input level against ngspice (tests/predictions.rs, ss_hot at 3.1 V: gain 154160 V/V against 170230 V/V, GBW 6.57 MHz against 6.51 MHz, phase margin 69.0 degrees against 74.8, with the matched groups' even finger counts, `cargo test --release --locked --test predictions -- --nocapture`, 2026-12-24) | rows and prediction built on the schematic; the first stage alone gives 62.5 dB to 68.1 dB at the hot corners with the matched groups' even finger counts (`cargo test --release --locked --test first_stage -- --nocapture`, 2026-12-24), not the 76 dB asked (tests/first_stage.rs, listed as miss:first_stage rows) |
| R3, gm control needed to pay for phase margin | the current switch of docs/opamp.md with each sizing attempt's figures; opamp_loop at all corners and levels and its 0.1 V sweep at ff_cold and ss_hot (gbw_sweep, phase_margin_sweep) | built on the schematic |
| R4, fast drive edge pulls inn below ground | channel_gain and channel_inl print the lowest and highest inn over their transients and channel_idd over its sweep, and our own rows (cx_recovery_inn_min, cx_recovery_inn_max, inl_inn_min, inl_inn_max, supply_current_inn_min, supply_current_inn_max) hold them to -0.1 V and 3.4 V at every corner; the 100 ns case is the same INL deck at tt with its own rows (inl_fast_edge*): INL 0.0083 %, but inn falls to -0.331 V, listed as miss:channel_inl:fast_edge; tests/channel_benches.rs and tests/gain_bench.rs hold the benches' arithmetic (docs/channel.md) | built on the schematic for channel_gain, channel_inl and channel_idd (`signoff run signoff/channel.toml --only spec -v`, 2026-12-23); channel_noise adds its own with that bench |
| R5, MIM corners move the gain by 10 % | channel_inl measures the gain on one cycle and sets its staircase from it at each corner (1.85 to 2.25 at the 0.5 pF setting); our own rows inl_stair_bottom and inl_stair_top hold the printed end readings within 20 mV of 0.2 V and 3.1 V (0.1985 V to 0.2004 V and 3.0993 V to 3.1008 V over all nine corners); tests/channel_benches.rs holds the staircase's end to 3.1 V with 10 % less and 10 % more feedback; channel_gain runs at VMID = 0.5 V at every corner | built on the schematic at all nine corners (2026-12-23) |
| R6, noise injected at a shared vmid reads low | vpark is a port of its own, and channel_noise injects A1's noise in series with vmid alone; the densities and the static check are taken in the amplify state (reset open, sample closed, a noiseless 1 nS path from gout to inn); tests/noise_channel.rs holds the bench's injection gain to 1 + (Cx + Cstray + C2 + Cin) / C1 with Cin read from A1's operating point, within 5 % at both settings; noise_static holds the sources against .noise within 20 % (docs/noise.md) | built on the schematic: at tt 9.1215 against 9.0043 by hand at 0.5 pF and 4.5617 against 4.5021 at 1 pF, with Cin 505.6 fF (`cargo test --release --locked --test noise_channel -- --nocapture`, 2026-12-23) |
| R7, switching noise transient too long | S1 at 1 MOhm to 2.3 MOhm as the reset noise filter and S4's RC limit the band that reaches the hold, so the sources step every 400 ns, and the step's share of the hold's white noise (white_kept) is printed and held above 0.8 by our own row output_noise_step_kept; A1's white part, S1 and the 100 kHz flicker section step only in the two windows where noise is held, the last 10 us before reset opens and while sample is closed, which tests/noise_channel.rs holds with pulses outside them; CI prints ngspice's analysis time of each noise run; the long run of 256 cycles at tt is recorded in docs/noise.md | built on the schematic: 217 s of analysis at tt on a core of its own at reltol 1e-5 with gear, against 314 s before the windows, so still over the 3 CPU-minutes of this fix, with the steps that would take off more written in docs/noise.md; the long run read 200.1 uV of held rms against 223.8 uV over its first 32 cycles, inside the CI figure's two standard errors (`make noise-long`, 2026-12-23); the extracted budget is timed in step 8 |
| R8, switch noise left out of the budget | channel_noise puts S1's thermal noise in as a reset-gated current between inn and gout, sized from S1's resistance in the reset state, and prints the held term (vn_held), kT/C3 (vn_ktc) and A2 (vn_a2, vn_a2_1m) each as its own figure beside the total; tests/noise_channel.rs holds S1's share alone to sqrt(kT/Cf) within 30 %, and tests/noise_bench.rs holds every term and the total to their closed forms around a behavioural channel | built on the schematic (docs/noise.md) |
| R9, table test at stored points misses the sign fault | the off-grid table tests (off_grid_* in tests/tables.rs: both devices, L midway between two swept lengths and a bias 0.3 of the way between two stored points, against ngspice) and the planted fault gmid_interp_sign, which signoff's faults check plants in every CI run | built |
| R10, wide pending rows hide rows met and failing again | signoff's own rule that a row under which nothing fails is removed, and narrowing rows ending in * as items pass | in force; the op-amp rows are narrowed to their extracted items now that the schematic items pass, and the stretch rows are listed as stretch:ROW until their benches run |
| R11, CI past an hour on two cores | CI time under `taskset -c 0,1`, recorded in the closing note and in docs | timed in step 8 |

| Lesser point | Covered by | State |
|---|---|---|
| capacitor-only cells extracted with parasitics = "c" | cunit in signoff/channel.toml, whose pex passes in CI | built |
| signed step in the gain formula | channel_gain and the Verilog-A model's gain against the transistor channel | step 4 |
| tables sweep VSB to 2 V | the table sweep decks (VSB from 0 V to 2 V in seven steps, docs/gmid.md) | built |
| largest offset step over the 40 samples recorded beside the INL figure | opamp_offset's vos_step over the 40 samples, judged by our own stretch row offset_step (2 mV in every sample, from half the INL limit) | op-amp part built on the schematic, 2.42 mV at sample 38, over the 2 mV aim (docs/opamp.md); recorded beside the INL figures in docs/channel.md |

## Review of the op-amp, switch and channel steps

| Finding | Covered by | State |
|---|---|---|
| R12, the reset switch sets the reset loop's margin | S1's sweep from 300 Ohm to 3 MOhm in `leasizer reset-window` (docs/reset_window.txt, docs/switches.md), which chose the window 0.8 MOhm to 3.0 MOhm; the reset loop with the sized reset_switch in opamp_loop at both settings, every corner and level (least 68.13 degrees at ff_hot, 0.2 V, 3.135 V, from `signoff run signoff/channel.toml --only spec -v` on 2026-12-23); the noise estimate against sqrt(kT/Cf) in tests/reset_window.rs | built on the schematic; the extracted row waits for the op-amp layout |
| R13, a 9 um unit reads every Cx 1.7 % high | tests/sizing.rs holds the side that the kit's area and edge terms give for 125 fF to the closed-form 9.0756 um, 9.08 um on the 10 nm step. `leasizer size` sizes the unit from its 125 fF target in design/channel.toml into design/sizes.toml, and tests/cunit.rs holds the committed cells/cunit.spice in ngspice at tt (125.122 fF) to the closed form within 0.1 % (docs/cells.md). channel_gain's cx_error_pct holds the four-unit feedback to 0.106 % at tt (`signoff run signoff/channel.toml -v`, 2026-12-23) | built on the schematic |
| R14, channel_gain over 40 samples breaks the budget | the follower's DC sweep over 40 samples (benches/channel_mismatch.sp, 21 s of CPU over the 40 runs, rerun with `/usr/bin/time`) and the goals inl_with_offset and calibrated_with_offset that add its worst to the channel's nominal figures (docs/channel.md); one channel transient at one seed | sweep and goals built on the schematic (0.0692 % and 0.147 % with the repaired op-amp, 2026-12-23); tests/channel_seed.rs compares the method with one channel transient at seed 1 (0.008 % apart, against 0.05 %) |
| R15, stretch rows would stay pending for good | stretch:ROW rows leave the list once their bench prints a figure; the op-amp's noise rows (noise_1k, noise_1m), offset rows (offset_3sigma, offset_systematic, offset_step) and rejection rows (psrr, psrr_levels) run in every sign-off, and their unmet figures are in docs/opamp.md | in force; stretch:offset_3sigma and stretch:psrr have left the list |
| R16, one 10 uA reference split between two op-amps | each op-amp sinks its own 10 uA at ibias and mirrors it inside, and the channel sources 10 uA into each from its own mirror (bp1, bp2); channel_idd reads the current of each op-amp's ibias diode from a source, through an unpowered replica op-amp held at the level of the bias net, which our own rows supply_current_bias_a1 and supply_current_bias_a2 hold within 10 % of 10 uA (10.15 uA to 10.23 uA over every corner, level and both supplies); tests/channel_benches.rs tells the two apart in both orders | built on the schematic (2026-12-23); the nets ib1 and ib2 must be labelled when the channel is drawn |
| R17, A1's noise past 500 uV whatever S1 | S1's reset window (`leasizer reset-window`), the slow S4 of `leasizer size`; noise as a sizing target of the op-amp (long input pairs, 5 um folding sources at gm/ID near 5), opamp_noise with the stretch rows noise_1k and noise_1m at every corner | op-amp part built; with the repaired op-amp the aim at 1 kHz holds at tt and 1.65 V (94.6 nV/rtHz), the one at 1 MHz is missed there (20.9 nV/rtHz), and both are missed at the NMOS end and at ss_hot (up to 133.5 nV/rtHz and 28.8 nV/rtHz); switch part built: over S1's window the frozen reset noise of the reset-window study is at most 222 uV at the 0.5 pF setting (at 1 MOhm, 206 uV before the repair), and S4 is sized as slow as its 0.01 % settling allows (docs/switches.md); channel_noise at every corner at both settings (docs/noise.md): output_noise held on the schematic, worst 440.8 uV at ff_hot at the 0.5 pF setting and 269.5 uV at 1 pF, after the cascode bias of the op-amp was decoupled, which halved A2's own noise (docs/opamp.md) |

## Review of the op-amp repair, noise and op-amp layout steps

| Finding | Covered by | State |
|---|---|---|
| R18, a noise row judged by a trnoise transient is a random draw | channel_noise's sources are trrandom, which repeats under signoff's seed; noise_static holds them (row output_noise_static, within 20 %) and trnoise (stretch row output_noise_static_trnoise) against .noise at tt and ff_hot; the spread of the CI figure over five seeds at tt and ff_hot is recorded with the margin to 500 uV in units of it | built on the schematic (docs/noise.md): standard deviations of 31.8 uV at tt and 56.5 uV at ff_hot over five seeds, and the CI figure at ff_hot is 1.05 of them under 500 uV (`make noise-seeds`, 2026-12-23) |
| R19, both settings at 32 cycles break the noise bench's budget | 32 cycles at the 0.5 pF setting and 16 at 1 pF, with the 1 pF setting under our own row output_noise_fb1p; CI prints ngspice's analysis time of each noise run | built on the schematic; the bench takes 217 s of analysis at tt on the schematic, over the plan's 2.5 CPU-minutes for the extracted channel (docs/noise.md) |
| R20, a matched-group check with a one-pitch tolerance | `leasizer check`'s matched-group check (src/check/centroid.rs), which reads every finger from the GDS and holds each group's centroids within 10 nm in both axes; every matched group of design/opamp_floorplan.toml has an even finger count per device (the sizes' even_fingers), and the floating pairs stay at one finger each, listed as unmatched with the reason; tests/rows.rs draws the pin row in ABAB order (centroids 2.44 um apart) and with one swapped finger pair, both of which fail, and holds a centroid moved 10 nm as passing and 12.5 nm as failing whichever device moves (docs/layout.md) | built on the op-amp's 19 rows, which pass (`make test`, 2026-12-24); the capacitor array's centroids come with the channel layout |
| R21, a row read from a device vector voids every extracted run of its bench | channel_idd reads each op-amp's bias current from a source through an unpowered replica op-amp (it read 10.20713 uA against 10.20712 uA from the device vector at ff_cold), opamp_idd reads the op-amp's supply current from its vdd source, and no deck that signoff runs names a device vector (the device vectors of docs/opamp.md and docs/channel.md are scratch runs) | built on the schematic (2026-12-23); the extracted runs come with the layouts |
| R22, S4 slowed until the hold remembers the last cycle | S4's sizing target holds its worst on-resistance with C3 at the slow corner within 10 us / ln(2.45 V / 30 uV), 401.9 kOhm, beside the settling bound (tests/switches.rs refuses the sized S4 against a bound of 340 kOhm and accepts it against 350 kOhm); channel_gain reads a static cycle after each step cycle against the one before it, and our own rows cx_recovery_order (every corner) and cx_recovery_order_slewing (ff_cold, a 2.05 V fall) hold the difference within 30 uV | built on the schematic: 16.5 uV at worst, at ss_cold after a 2.2 V fall, and 1.1 uV in the slewing case (`signoff run signoff/channel.toml -v`, 2026-12-23, docs/channel.md) |

## Cases of the op-amp repair

Five weaknesses of attempt 9 of the op-amp were found by simulating the op-amp and the channel outside the project, with decks of their own. Each is below with what covers it now. Before-and-after figures are in docs/opamp.md and docs/channel.md.

| Case | Covered by | State |
|---|---|---|
| 1, the idle input pair's tail floats | a 0.5 uA idle current in the switch mirror (pidle); tests/opamp_dc.rs solves the follower at ss_cold and tt, at 0.2 V and 1.0 V, at three tolerances, with and without a shunt and from two .nodeset values, and holds v(ns) within 10 mV and the offset within 10 uV; the planted fault idle_tail_floating removes the idle current and must fail that test | built: the four cases pass (v(ns) spread 0.13 V to 0.55 V before, under 0.1 mV now); a fifth case at ss_cold and 1.65 V, added beside them, misses on the offset (20 uV, through ngspice's transient fallback) and is listed as miss:opamp_dc:ss_cold_1v65 |
| 2, the floating tail gives the hold a memory, and gain_ratio depends on the solver's tolerance | channel_gain in both cycle orders with the row cx_recovery_order at every corner; the bench at reltol 1e-5 | built on the schematic; at ss_cold with cap_bcs, gain_ratio read 0.1823 % (3.3 V) and 0.2140 % (3.465 V) before, and 0.0057 % and 0.0068 % now (0.0054 % and 0.0073 % at reltol 1e-4), in scratch runs outside CI |
| 3, a hold slewing through A2's hand-over stopped ngspice at ff_cold | the slewing case of channel_gain (slew = 1: VMID 0.4 V, a 1.028 V step, 998 fF at the 0.5 pF setting held at 2.45 V) with the rows gain_ratio_slewing, cx_recovery_calibrated_slewing, cx_recovery_order_slewing and cx_recovery_reltol at ff_cold | built on the schematic: it runs to the end, 0.0069 %, 0.0027 %, 1.1 uV and 0.0028 points between reltol 1e-5 and 1e-4 |
| 4, the returned switch current does not match the NMOS pair's draw | the complement sinks (pcm, ncm, ncd, nda, ndb) with 20 uA top sources in place of the returned-current mirror; opamp_idd and our own row supply_current_flatness hold the op-amp's supply current over 0.2 V to 3.1 V within 15 % of its value at 1.65 V at every corner and supply | built on the schematic: 11.6 % at worst (ff_cold, 3.465 V), against 42.5 % to 43.5 % in scratch sweeps of attempt 9; the output PMOS's rest current rises from 34.1 uA to 55.4 uA over the range at tt, against 32.1 uA to 67.3 uA before |
| 5, the follower's supply current peaks on a falling full-scale step | measured again and recorded in docs/opamp.md, with the reason | not removed: 514 uA at tt for 455 ns and 137 pC, against 433 uA, 445 ns and 117 pC before; the output-side summing branch is starved while the tail slews to one side, and no row covers it |

## Second review

The three cases were read against the plan and the arithmetic of each was recomputed (`python3` on the case's own numbers). When they were read, no simulation could show them, because neither the op-amp nor the channel was built. Each holds for the plan, so its rule is written below and the case is kept in the reason of the pending row of the part it concerns, until the bench that covers it is built. The channel benches now carry the rules of cases 2 and 3 on the schematic, and channel_mismatch with its two goals covers the mismatch of cases 1 and 2 (docs/channel.md).

| Case | What fails | Rule for the part | Pending row |
|---|---|---|---|
| 1, INL judged without mismatch | A2's offset moves where its input pairs hand over. With -2 mV on the PMOS pair, +3 mV on the NMOS pair and the hand-over at 2.3 V, the end-point line stands at +1.62 mV at 2.3 V while the offset is still -2 mV. The deviation is 3.62 mV, 0.125 % of 2.9 V, against the 0.1 % limit, with every row met. | For each of the 40 mismatch samples, the follower's offset is swept from 0.2 V to 3.1 V in 0.1 V steps and added to the channel_inl points, and the result is held to 0.1 %. | channel:spec:inl (channel_inl holds the nominal INL to 0.024 % on the schematic, and the goal inl_with_offset adds the follower's offset over 40 samples: 0.0604 %) |
| 2, calibration leaves both offsets in the reading | Reset stores no offset, so gout starts at VMID plus A1's offset and A2 adds its own. With +2.5 mV in each, FBSEL high and a -1 V step, the 0.5 pF reference reads 0.505 V and 1.103 pF reads 1.108 V. The calibrated result is 1.0970 pF, -0.54 % against the 0.5 % limit. | A reading is the held output minus the held output with the drive static, in the bench and in the datasheet. channel_gain also runs over mismatch samples against the same 0.5 %. | channel_gain takes every reading against a static-drive cycle at the same setting, and tests/gain_bench.rs holds 2.5 mV in each op-amp to under 0.003 % calibrated (docs/channel.md); the goal calibrated_with_offset adds the follower's offset over 40 samples (0.175 %), and tests/channel_seed.rs holds that method to a mismatched channel at seed 1 (channel:spec:cx_recovery_calibrated) |
| 3, no limit on stray capacitance at inn | A noise gain of 4.7 at Cf = 0.45 pF means 1.665 pF at inn. 2 pF of pad and wire more raises A1's frozen noise from 250 uV to about 550 uV with a small S1, past 500 uV, and lowers the reset loop's pole, which costs phase margin. | The largest stray capacitance at inn is agreed with the instrument group and stated in the datasheet, and it is connected from inn to vss in the channel benches and in opamp_loop's charge-amplifier and reset loops. Until a figure is agreed, the benches carry the case's 2 pF. | built in opamp_loop's charge-amplifier loop (2 pF from inn to vss, 84 to 88 degrees) and in its reset loops (2 pF with Cx = 1.1 pF, 68.13 degrees or more); still open for the channel benches (channel:spec:output_noise*) and handover:datasheet |
