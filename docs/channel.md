# Channel

The channel is the thesis's switched-capacitor charge amplifier built around two of our op-amps. The sensor Cx sits between the square-wave drive and inn, A1's inverting input, which the loop holds at vmid. C1 (four units) is always across inn and gout, and C2 (four more) joins it through S2 when fbsel is high, or parks on vpark through S3 when it is low, so the feedback is 0.5 pF or 1 pF. S1 resets the feedback while the drive is high, S4 samples gout onto C3 (16 units) in the low half-period, and the follower A2 drives out. `leasizer netlist` writes cells/channel.spice from design/channel.toml and design/sizes.toml.

The cells are those of docs/cells.md, docs/opamp.md and docs/switches.md, and every unit is a repeated cunit instance of 125 fF. Three local inverters make the complementary gate signals of reset, sample and fbsel. The 10 uA reference at ibias goes into an NMOS diode (bn), whose mirror (bm) feeds a PMOS diode (bpd), and two PMOS outputs of that diode (bp1, bp2) each source 10 uA into the ibias pin of one op-amp.

## Gain bench

benches/channel_gain.sp recovers Cx from the thesis's falling step from 2.5 V to 1.5 V, at vmid = vpark = 0.5 V, with the 2 pF stray from inn to vss, 10 pF on out and the 10 uA reference into ibias. It runs Cx = 0.5 pF, 998 fF and 1.103 pF at both feedback settings. A cycle lasts 100 us and starts at the drive's rising edge. Reset is closed from 10 us to 40 us, the drive falls at 50 us and rises at 100 us with 1 us edges, and sample is closed from 70 us to 80 us. The held output of a cycle is read at 169 us, 1 us before sample closes again. Transients run with reltol = 1e-4, a 100 ns maximum step and one thread.

A reading is the held output of a step cycle minus the held output of a cycle at the same setting with the drive held static (second design review, case 2), so A1's offset, S1's charge and A2's offset drop out. The bench prints, as absolute values:

| Figure | Formula | Printed for |
|---|---|---|
| cx_error_pct | reading x nominal Cf / 1 V against the true Cx (Cf = 0.5 pF or 1 pF, the step measured on the drive) | every Cx at both settings (6) |
| cal_error_pct | 0.5 pF x reading(Cx) / reading(0.5 pF) against the true Cx | 998 fF and 1.103 pF at both settings (4) |
| ratio_error_pct | reading at 0.5 pF feedback / reading at 1 pF, against 2 | every Cx (3) |
| inn_min, inn_max | lowest and highest inn over all transients (design review R4) | once |

Three transients carry the eight cycles that this needs, and Cx is changed between them with `alter`:

| Transient | Cx | Cycles | Length |
|---|---|---|---|
| 1 | 0.5 pF | static at 0.5 pF feedback, static at 1 pF, step at 1 pF, step at 0.5 pF | 470 us |
| 2 | 998 fF | step at 1 pF, step at 0.5 pF | 270 us |
| 3 | 1.103 pF | step at 1 pF, step at 0.5 pF | 270 us |

Both static readings come from the first transient and serve all three sensors. Each transient starts with reset closed until 40 us and sample closed for its first 5 us, so that the operating point has a path to inn and the hold starts at the gain stage's level. FBSEL changes 25 us into a cycle, while reset is closed. The cycles are ordered so that the held level only rises from one cycle to the next (see below). A transient that stops early, or never starts, leaves every figure that rests on it unprinted, and inn_min and inn_max are printed only when all three finish. Every transient starts from ngspice's const plot, so one that leaves no plot of its own is measured there and fails, rather than being read from the run before it.

tests/gain_bench.rs runs the whole deck around a behavioural channel (ideal switches, capacitors of chosen value, an amplifier of gain 1e6) and compares every printed figure with its closed form within 0.003 percentage points. Offsets of 2.5 mV in both amplifiers leave every calibrated figure under 0.003 %. Three cases sit just past a limit and must print just past it: both feedback halves 1.05 % small (cx_error_pct 1.05 %), C2 0.42 % large (ratio_error_pct 0.21 %), and a bent follower that calibrates 1.103 pF at 0.5 pF feedback 0.52 % high. A transient that stops at 150 us leaves its five figures and inn's range unprinted, and operating points that fail in the two sensors' transients leave only the reference's figures.

### Results

From `signoff run signoff/channel.toml -v` on 2026-12-23, the whole sign-off with the 125 fF unit, on the schematic (the channel has no layout yet). At tt:

| Cx | cx_error_pct at 0.5 pF | cx_error_pct at 1 pF | cal_error_pct at 0.5 pF | cal_error_pct at 1 pF | ratio_error_pct |
|---|---|---|---|---|---|
| 0.5 pF | 0.1061 | 0.0958 | reference | reference | 0.0102 |
| 998 fF | 0.0937 | 0.1006 | 0.0124 | 0.0047 | 0.0069 |
| 1.103 pF | 0.1007 | 0.0984 | 0.0054 | 0.0026 | 0.0023 |

cx_recovery holds with 0.106 % at worst against its 1 % row. The unit itself is 0.1 % over 125 fF (9.08 um on the 10 nm step). With the earlier 9 um unit of 122.9 fF every Cx read 1.67 % to 1.68 % high (design review R13). Over all nine corners:

| Corner | Worst cal_error_pct | Worst ratio_error_pct | inn_min | inn_max |
|---|---|---|---|---|
| tt | 0.0124 % | 0.0102 % | 0.4463 V | 0.5503 V |
| ss_hot | 0.0546 % | 0.0609 % | 0.4389 V | 0.5574 V |
| ss_cold | 0.0105 % | 0.0080 % | 0.4532 V | 0.5441 V |
| ff_hot | 0.0335 % | 0.0290 % | 0.4397 V | 0.5550 V |
| ff_cold | 0.0111 % | 0.0097 % | 0.4546 V | 0.5425 V |
| sf_hot | 0.0569 % | 0.0637 % | 0.4399 V | 0.5558 V |
| sf_cold | 0.0318 % | 0.0291 % | 0.4543 V | 0.5429 V |
| fs_hot | 0.0415 % | 0.0489 % | 0.4390 V | 0.5569 V |
| fs_cold | 0.0061 % | 0.0073 % | 0.4535 V | 0.5436 V |

cx_recovery_calibrated (0.5 %) and gain_ratio (0.2 %) hold at every corner, at worst 0.0569 % and 0.0637 %, both at sf_hot. inn stays between 0.439 V and 0.558 V, well inside the 0.1 V from either rail that design review R4 asks, and our own rows cx_recovery_inn_min and cx_recovery_inn_max judge it at every corner. The CPU time of the bench, from the spec run of 2026-12-23 with the 125 fF unit rerun from build/signoff/channel/spec/channel_gain with `/usr/bin/time` and the kit's .spiceinit, was 157.8 s over its nine decks, 16.0 s to 19.6 s a corner, against the plan's 1.5 CPU-min a corner after extraction.

### Memory in the op-amps

Each op-amp's NMOS pair is off below its hand-over (about 1.5 V at tt), and its tail node (ns) is then held by leakage alone. In this bench A1's inputs sit at 0.5 V, so its tail floats throughout, and A2's floats whenever the hold is below the hand-over. The node moves slowly after A2's input falls and couples into the 2 pF hold through the pair's gate capacitance. In a scratch run at tt, a static cycle that followed a step at 1 pF feedback (held level 1.62 V) read 0.34 mV above the static cycle's steady level. The bench therefore orders its cycles so that the held level only rises.

The same node makes ngspice's operating point uncertain. At ss_cold the operating point at reltol = 1e-4 put A1's tail at 0.515 V, and at 1e-5 at 0.246 V, and the held outputs of the two runs then differed by up to 1.5 mV. The figures of the bench, with the 9 um unit, were checked against two scratch variants on 2026-12-23: one with every cycle repeated three times and read on the third, and one at reltol = 1e-5.

| Corner | Bench: cal, ratio | Three cycles each: cal, ratio | reltol = 1e-5: cal, ratio |
|---|---|---|---|
| tt | 0.0103 %, 0.0096 % | 0.0131 %, 0.0107 % | 0.0086 %, 0.0098 % |
| ss_hot | 0.0546 %, 0.0607 % | 0.0127 %, 0.0173 % | 0.0554 %, 0.0609 % |
| ss_cold | 0.0116 %, 0.0085 % | 0.0498 %, 0.0528 % | 0.0120 %, 0.0424 % |
| ff_hot | 0.0341 %, 0.0216 % | 0.0452 %, 0.0378 % | not run |
| ff_cold | 0.0049 %, 0.0143 % | 0.0069 %, 0.0074 % | not run |
| sf_hot | 0.0585 %, 0.0678 % | 0.0073 %, 0.0180 % | 0.0575 %, 0.0663 % |
| sf_cold | 0.0413 %, 0.0366 % | 0.0076 %, 0.0066 % | not run |
| fs_hot | 0.0377 %, 0.0458 % | 0.0157 %, 0.0146 % | 0.0372 %, 0.0459 % |
| fs_cold | 0.0101 %, 0.0105 % | 0.0102 %, 0.0066 % | not run |

The three variants agree within 0.06 percentage points, which is the size of the memory, and the largest figure of any of them, 0.068 %, is a third of the 0.2 % ratio row. At ss_cold, reltol = 1e-5 moved cx_error_pct from 7.45 % to 7.62 %, through the different operating point. At tt, the only corner where cx_recovery is judged, the three variants agree within 0.007 percentage points on cx_error_pct. A defined current in the idle tail should remove both effects, and that is a change to the op-amp, not to the bench.

### Planted fault cf_unit_short

tests/faults/cf_unit_short.patch is the netlist half of the fault. The netlister ties the bottom plate of the first C1 unit to its top plate, so the unit sits on inn alone and C1 is three units. The spec run simulates the committed cells/channel.spice, so the [[fault]] entry rebuilds it in the copy with `make netlist` before the row cx_recovery is run. The tiler's half comes with the feedback array's layout.

The whole `signoff run signoff/channel.toml -v` of 2026-12-23 caught it: "caught by spec:cx_recovery/schematic: 33.20491 % (at most 1) at tt; 6 values from 14.175 to 33.205". Before the unit was sized to 125 fF the clean schematic missed cx_recovery, and signoff could not judge the fault ("spec:cx_recovery fails without the fault too, so it can catch nothing").
## INL bench

benches/channel_inl.sp puts Cx = 1 pF between the drive and inn, 2 pF from inn to vss and 10 pF on out, with VMID = vpark = 0.2 V. The drive is a square wave of 1 V times the product of two bench sources, a DC level top and a staircase stair that counts down from 11 to 0 one step per cycle, divided by 11. A falling edge of height top times stair / 11 then raises gout by that step times Cx / Cf. The transients run with reltol = 1e-4 and a 100 ns maximum step, as the plan asks.

| Event | Time in each 100 us cycle |
|---|---|
| reset opens | 20 us |
| drive falls (1 us edge) | 30 us |
| sample closes, opens | 50 us, 60 us |
| staircase steps, with the drive low | 65 us |
| drive rises (1 us edge) | 80 us |
| reset closes | 90 us |
| held output read | 149 us, 1 us before the next sample |

The times are counted from the start of each drive edge. For each setting (FBSEL low, then high) the bench runs two transients:

1. One cycle with a known step (1 V at 0.5 pF, 2 V at 1 pF), which takes the output to between 2.0 V and 2.5 V over the corners. The gain is the held output less VMID, over the step.
2. Twelve cycles whose steps run from 2.9 V over that gain down to zero in eleven equal parts, so the held output runs from 3.1 V down to 0.2 V at the corner's own gain (design review R5).

The staircase descends because reset is still open at each rising edge, so gout moves there from VMID plus the step just made to VMID plus that step less the next one. Going down, this leaves gout one step above VMID, while going up it would drive gout one step below VMID, into the lower rail, in every cycle. Each reading is the held output less the reading of the static cycle, the last one, so the offsets of A1 and A2 and the charge that S1 and S4 inject drop out. The deviation of each reading from the straight line through the two end readings, divided by 2.9 V, is taken as an absolute value, and inl_pct is the largest over both settings. The bench also prints the gain, the INL of each setting (inl_fbsel0_pct, inl_fbsel1_pct), the staircase's end readings (stair_bottom_v, stair_top_v, once per setting) and the lowest and highest level of inn over all four transients (inn_min, inn_max).

Every reading starts as a sentinel of 1e99 before its measure, so a measure that finds nothing leaves it there. A setting with any missing reading prints nothing of its own, and inl_pct, inn_min and inn_max are printed only when both settings were read in full. The hold node floats at the operating point of each transient, because S4 is open there, and ngspice settles it by its transient fallback (signoff notes this). The first sample sets that node 50 us later, so no reading depends on it. Closing S4 for the first microsecond instead gave a clean operating point, but at fs_cold the transient after it rang on gout from one time point to the next and had not finished after 20 CPU-min.

Our own rows hold what the plan and design reviews R4 and R5 ask beside the locked inl row:

| Row | Figure | Bar | Corners |
|---|---|---|---|
| inl (locked) | inl_pct | <= 0.1 % of 2.9 V | all nine |
| inl_inn_min, inl_inn_max | inn_min, inn_max | >= -0.1 V, <= 3.4 V | all nine |
| inl_stair_bottom | stair_bottom_v | 0.18 V to 0.22 V | all nine |
| inl_stair_top | stair_top_v | 3.08 V to 3.12 V | all nine |
| inl_fast_edge | inl_pct with 100 ns edges | <= 0.1 % of 2.9 V | tt |
| inl_fast_edge_inn_min, inl_fast_edge_inn_max | inn_min, inn_max with 100 ns edges | >= -0.1 V, <= 3.4 V | tt |

The fast-edge case is the same deck with the parameter edge set to 100 ns (`at = {edge = ["100n"]}` in signoff/channel.toml), so both cases share every line but the edge.

tests/channel_benches.rs runs the bench as it is around a behavioural channel: an amplifier of 80 dB with a pole at 1 kHz for A1, C1 and C2 of 0.5 pF, switches as conductances set by their controls, and an A2 that adds 5 mV of offset and a chosen deviation to the held level. A linear channel reads under 1e-4 %, with the static reading at 0.205 V, and with C1 and C2 of 0.45 pF or 0.55 pF (the cap corners) the staircase still ends within 5 mV of 3.1 V. A deviation of 3.045 mV at one point reads 0.105 %, one of 2.755 mV reads 0.095 %, and -3.045 mV reads +0.105 %. Deviations of 2 mV and 3 mV in the two settings, in both orders, and of +2 mV and -3 mV at two points, in both orders, read 3 mV over 2.9 V. A rise of inn in the first two transients and a dip in the second are both found, though the last transient holds neither, and a channel that cannot be solved after 1.2 ms, so that each static reading is missing, prints no worst-case figure.

### Results

From `signoff run signoff/channel.toml -v` on 2026-12-23, the whole sign-off with the 125 fF unit, on the schematic (the channel layout is not drawn yet):

| Corner | Gain, 0.5 pF | INL, 0.5 pF | Gain, 1 pF | INL, 1 pF | inn, lowest | inn, highest |
|---|---|---|---|---|---|---|
| tt | 1.9941 | 0.0180 % | 0.9971 | 0.0114 % | 0.125 V | 0.262 V |
| ss_hot | 1.8148 | 0.0052 % | 0.9072 | 0.0074 % | 0.103 V | 0.279 V |
| ss_cold | 1.8162 | 0.0110 % | 0.9077 | 0.0240 % | 0.127 V | 0.386 V |
| ff_hot | 2.2093 | 0.0121 % | 1.1047 | 0.0147 % | 0.125 V | 0.261 V |
| ff_cold | 2.2137 | 0.0121 % | 1.1065 | 0.0079 % | 0.144 V | 0.247 V |
| sf_hot | 1.9928 | 0.0123 % | 0.9962 | 0.0094 % | 0.115 V | 0.269 V |
| sf_cold | 1.9952 | 0.0150 % | 0.9973 | 0.0073 % | 0.137 V | 0.287 V |
| fs_hot | 1.9936 | 0.0124 % | 0.9965 | 0.0116 % | 0.113 V | 0.271 V |
| fs_cold | 1.9984 | 0.0084 % | 0.9973 | 0.0094 % | 0.136 V | 0.285 V |

| Row | Bar | Worst | Where |
|---|---|---|---|
| inl | <= 0.1 % | 0.0240 % | ss_cold, 1 pF |
| inl_inn_min | >= -0.1 V | 0.103 V | ss_hot |
| inl_inn_max | <= 3.4 V | 0.386 V | ss_cold |
| inl_stair_bottom | 0.18 V to 0.22 V | 0.1984 V to 0.2004 V | ff_hot and sf_cold |
| inl_stair_top | 3.08 V to 3.12 V | 3.0993 V to 3.1009 V | ss_cold and ff_hot |
| inl_fast_edge | <= 0.1 % | 0.0130 % | tt |
| inl_fast_edge_inn_min | >= -0.1 V | -0.334 V, missed | tt |
| inl_fast_edge_inn_max | <= 3.4 V | 0.663 V | tt |

The gain follows the MIM corners (1.81 at ss and 2.21 at ff for the 0.5 pF setting), and the staircase set from it ends within 1 mV of 3.1 V everywhere. At tt the gain reads 0.3 % under the nominal Cx / Cf of 2 with the 125 fF unit, where the 9 um unit of the first runs read 1.5 % over. INL is under a quarter of the limit at every corner and setting. With the 9 um unit, rerunning the tt deck at reltol = 1e-5 and 1e-6 gave figures within about 0.002 % of those at 1e-4, so the bench's figures are converged to that level. This INL leaves out mismatch. Adding the follower's offset over 40 mismatch samples to these points (second review, case 1) is not built yet and stays in the reason of the pending row channel:spec:inl. Beside it, the follower's largest offset step over those samples is 2.42 mV (sample 38, offset_step in docs/opamp.md).

With 100 ns drive edges INL still holds (0.0130 % at worst), but inn falls to -0.334 V and rises to 0.663 V, and the inn row of the fast case fails. Design review R4 lost the feedback charge through S1's drain junction in such a dip. Here inn touches only S1's rhigh end, the MIM top plates of C1 and C2 and A1's gates, so no junction sits on inn. The nearest one, the drain of S1's gate behind its rhigh chain, fell only to -0.266 V in the 1 pF staircase, where inn reached its lowest (a scratch rerun of the fast deck with the 9 um unit that printed that node). The case stays listed (miss:channel_inl:fast_edge in signoff/pending), because the 1 us edge is what the channel is specified for.

channel_inl took 435 s of CPU over its nine corner runs (43 s to 58 s each) and 49 s for the fast case, measured with the 125 fF unit by rerunning the decks of the spec run of 2026-12-23 with `/usr/bin/time`, under the 1.5 CPU-min of the plan's budget for one corner.

## Supply-current bench

benches/channel_idd.sp holds reset and sample closed and FBSEL low, with a static drive, Cx = 1 pF, the 2 pF stray and 10 pF on out. A1 then follows VMID through S1, and A2 follows A1 through S4, so both op-amps sit at the same level. A DC sweep of VMID (vpark follows it) from 0.2 V to 3.1 V in 50 mV steps gives idd, the current out of the vdd source, at 0.2 V, 1.65 V and 3.1 V. It counts the 10 uA reference, which the bench feeds from vdd. The bias current of each op-amp is the drain current of the NMOS diode (bn) behind its ibias pin, read as a device vector (@n.xdut.xa1.xbn.nsg13_hv_nmos[ids]). The schematic keeps that name, but an extracted netlist renumbers its devices, so the probe must be moved to a labelled net once the channel is drawn. Nothing is printed unless the sweep reached 3.1 V. A 1 TOhm shunt from every node to ground lets the sweep converge at ss_cold and fs_cold, where some points needed ngspice's transient fallback without it. It moved idd at tt by at most 5 nA.

The locked row supply_current holds idd to 400 uA at 3.3 V and 3.465 V, every value printed. Own rows hold each op-amp's bias (bias_a1, bias_a2) within 10 % of 10 uA (design review R16), and inn within 0.1 V of the rails. tests/channel_benches.rs runs the bench around a behavioural channel whose current is a known function of VMID, with kit NMOS diodes fed 9.5 uA and 10.5 uA for the two bias inputs. The three idd values come out at their levels in order (400.9 uA at 3.1 V, just past the limit, is printed as it is), the two bias currents are told apart in both orders, and a channel that cannot be solved above 3.0 V prints nothing.

### Results

From `signoff run signoff/channel.toml --only spec -v` on 2026-12-23, on the schematic, idd in uA:

| Corner | 0.2 V, 3.3 V | 1.65 V, 3.3 V | 3.1 V, 3.3 V | 0.2 V, 3.465 V | 1.65 V, 3.465 V | 3.1 V, 3.465 V |
|---|---|---|---|---|---|---|
| tt | 244.4 | 266.1 | 371.2 | 246.5 | 268.5 | 376.0 |
| ss_hot | 242.4 | 259.8 | 359.4 | 244.3 | 261.9 | 363.9 |
| ss_cold | 240.0 | 258.6 | 370.2 | 242.4 | 261.4 | 375.6 |
| ff_hot | 247.8 | 297.5 | 372.6 | 249.7 | 299.7 | 377.2 |
| ff_cold | 246.8 | 276.3 | 387.2 | 249.3 | 279.1 | 392.5 |
| sf_hot | 244.6 | 266.2 | 363.8 | 246.5 | 268.3 | 368.3 |
| sf_cold | 242.9 | 262.1 | 375.8 | 245.3 | 265.0 | 381.0 |
| fs_hot | 245.5 | 281.9 | 367.0 | 247.4 | 284.0 | 371.6 |
| fs_cold | 243.8 | 266.9 | 381.3 | 246.3 | 269.7 | 386.6 |

| Row | Bar | Worst | Where |
|---|---|---|---|
| supply_current | <= 400 uA | 392.5 uA | ff_cold, 3.1 V, 3.465 V |
| supply_current_bias_a1 | 9 uA to 11 uA | 10.15 uA to 10.23 uA | ss_hot 3.3 V, ff_cold 3.465 V |
| supply_current_bias_a2 | 9 uA to 11 uA | 10.15 uA to 10.23 uA | ss_hot 3.3 V, ff_cold 3.465 V |
| supply_current_inn_min, supply_current_inn_max | >= -0.1 V, <= 3.4 V | 0.199 V, 3.100 V | ff_hot, tt |

The row is met everywhere, by 7.5 uA at its worst. The current rises at the top level, where both op-amps sit at 3.1 V. An operating point of the same deck at ff_cold, 3.465 V and 3.1 V, with each device's current printed, gave 40.7 uA in the reference and the channel's mirrors (iref, bpd, bp1, bp2) and 176 uA in each op-amp. In each op-amp the output PMOS carries 77.4 uA there against 34.4 uA at 0.2 V, because it has little voltage across it at the top (docs/opamp.md), and the mirror that returns the switched tail current (pcd, pxa, pxb) carries 28.6 uA that is zero at 0.2 V. These two account for the whole rise of 143 uA from 0.2 V to 3.1 V, and both op-amps carry it alike. The two bias currents are equal to four digits, because bp1 and bp2 share one gate and sit at the same drain voltage.

channel_idd took 23 s of CPU over its 18 runs (1.1 s to 1.4 s each), measured by rerunning the decks of the spec run of 2026-12-23 with `/usr/bin/time`.

### Planted fault

classab_bias_wide (tests/faults/classab_bias_wide.patch) doubles the width of bm4 in design/sizes.toml, the NMOS that sinks the current of the class-AB control's PMOS stack (dp1, dp2), and the fault's build runs `make netlist`. signoff plants it in a copy of the project, whose cells/opamp.spice is then rebuilt with bm4 at 9.98 um, and simulates the supply_current row on that copy. In `signoff run signoff/channel.toml --only faults -v` on 2026-12-23 it was caught by spec:supply_current/schematic, with 561.9 uA at ff_cold, 3.465 V and 37 of the 54 values over 400 uA, while the same row passed on the unpatched copy.

## Mismatch

With every reading taken against the static-drive reading, A1's offset and S1's injected charge drop out. What mismatch leaves is A2's offset, which steps where its input pairs hand over (second design review, case 1). benches/channel_mismatch.sp sweeps one follower from 0.2 V to 3.1 V in 50 mV steps, which contain the plan's 0.1 V steps and let each point start from its neighbour. signoff runs it over the 40 fixed-seed mismatch samples at tt. It prints two figures per sample:

| Figure | What it is |
|---|---|
| inl_offset_pct | the offset's largest deviation from its own end-point line over 0.2 V to 3.1 V, in % of 2.9 V |
| cal_offset_pct | the largest error that the offset adds to 998 fF or 1.103 pF calibrated on 0.5 pF, at channel_gain's held levels (0.5 V static, 0.5 V + Cx / Cf x 1 V stepped), at both settings |

The deviation from the end-point line is linear in the points, so the INL with mismatch is at most the nominal INL plus inl_offset_pct. A calibrated error adds likewise to first order. Two goals of signoff/channel.toml hold those sums: inl_with_offset is the worst nominal INL over the nine corners plus the worst inl_offset_pct over the samples, held to 0.1 %, and calibrated_with_offset is the same for cx_recovery_calibrated, held to 0.5 %. Using the worst of each side over corners and samples makes both sums bounds, not estimates.

From `signoff run signoff/channel.toml --only spec,goals -v` on 2026-12-23:

| Figure | Worst | Where | Goal |
|---|---|---|---|
| inl_offset_pct | 0.0364 % | tt, sample 38 | |
| cal_offset_pct | 0.118 % | tt, sample 38 | |
| inl_with_offset | 0.0604 % | 0.0240 % + 0.0364 % | at most 0.1 %, met |
| calibrated_with_offset | 0.175 % | 0.0569 % + 0.118 % | at most 0.5 %, met |

Sample 38 is the one whose offset steps by 2.42 mV between 1.65 V and 3.1 V (offset_step in docs/opamp.md). The two rows are stretch rows of our own and gate nothing, and the goals carry the bars. tests/offset_bench.rs runs the bench's control block around a behavioural follower whose offset steps by 2 mV at 2.0 V or by -1 mV at 1.0 V, and holds both figures to their closed forms within 1e-6 percentage points. A sweep that stops short of 3.1 V prints neither figure.

tests/channel_seed.rs compares the method with one full channel transient with mismatch. It runs the gain bench's timing for 0.5 pF and 998 fF at the 0.5 pF setting (a static cycle, then the step), once on the nominal models and once on the kit's mismatch sections at seed 1, and reads both out and the hold node. The method takes the nominal readings and moves each by the follower's own offset at its two held levels (out minus the hold node in the mismatched run), which is what channel_mismatch assumes is all that mismatch leaves. The calibrated 998 fF must then agree with the mismatched channel's within 0.05 % of reading. In `cargo test --release --test channel_seed -- --nocapture` on 2026-12-23 the mismatched channel read 998.017 fF and the method 998.073 fF, 0.006 % apart (the nominal channel read 998.078 fF). At this seed A2's offset is -1.58 mV at both levels, so the readings barely move, and the test shows chiefly that A1's offset, S1's charge and the units' mismatch drop out of a calibrated reading. The four transients take 17 s of CPU. A missing, doubled or unreadable level fails the test.


channel_mismatch took 21 s of CPU over its 40 runs, measured by rerunning that run's decks with `/usr/bin/time`.
