# Channel

The channel (cells/channel.spice, written by `leasizer netlist`) is the charge amplifier A1 with its feedback C1 and C2, the four switches S1 to S4, the hold capacitor C3 and the follower A2, all from the cells of docs/cells.md, docs/opamp.md and docs/switches.md. Three local inverters make the complementary gate signals of reset, sample and fbsel. The 10 uA reference at ibias goes into an NMOS diode (bn), whose mirror (bm) feeds a PMOS diode (bpd), and two PMOS outputs of that diode (bp1, bp2) each source 10 uA into the ibias pin of one op-amp.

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

From `signoff run signoff/channel.toml --only spec -v` on 2026-12-23, on the schematic (the channel layout is not drawn yet):

| Corner | Gain, 0.5 pF | INL, 0.5 pF | Gain, 1 pF | INL, 1 pF | inn, lowest | inn, highest |
|---|---|---|---|---|---|---|
| tt | 2.0295 | 0.0112 % | 1.0148 | 0.0109 % | 0.125 V | 0.262 V |
| ss_hot | 1.8469 | 0.0054 % | 0.9233 | 0.0058 % | 0.103 V | 0.279 V |
| ss_cold | 1.8484 | 0.0120 % | 0.9238 | 0.0188 % | 0.127 V | 0.381 V |
| ff_hot | 2.2485 | 0.0155 % | 1.1243 | 0.0150 % | 0.125 V | 0.261 V |
| ff_cold | 2.2528 | 0.0127 % | 1.1262 | 0.0083 % | 0.144 V | 0.247 V |
| sf_hot | 2.0282 | 0.0090 % | 1.0139 | 0.0114 % | 0.115 V | 0.269 V |
| sf_cold | 2.0307 | 0.0173 % | 1.0150 | 0.0081 % | 0.137 V | 0.283 V |
| fs_hot | 2.0289 | 0.0139 % | 1.0142 | 0.0109 % | 0.113 V | 0.271 V |
| fs_cold | 2.0339 | 0.0095 % | 1.0150 | 0.0086 % | 0.136 V | 0.281 V |

| Row | Bar | Worst | Where |
|---|---|---|---|
| inl | <= 0.1 % | 0.0188 % | ss_cold, 1 pF |
| inl_inn_min | >= -0.1 V | 0.103 V | ss_hot |
| inl_inn_max | <= 3.4 V | 0.381 V | ss_cold |
| inl_stair_bottom | 0.18 V to 0.22 V | 0.1985 V to 0.2004 V | ff_hot and ff_cold |
| inl_stair_top | 3.08 V to 3.12 V | 3.0993 V to 3.1008 V | ss_cold and ff_hot |
| inl_fast_edge | <= 0.1 % | 0.0101 % | tt, 1 pF |
| inl_fast_edge_inn_min | >= -0.1 V | -0.327 V, missed | tt |
| inl_fast_edge_inn_max | <= 3.4 V | 0.656 V | tt |

The gain follows the MIM corners (1.85 at ss and 2.25 at ff for the 0.5 pF setting), and the staircase set from it ends within 0.8 mV of 3.1 V everywhere. At tt the gain reads 1.5 % over the nominal Cx / Cf of 2, mostly because the 9 um unit is 122.9 fF and C1 is 491.8 fF (design review R13), and the staircase takes that up too. INL is under a fifth of the limit at every corner and setting. Rerunning the tt deck at reltol = 1e-5 and 1e-6 gave 0.0095 % and 0.0096 % at 0.5 pF, and 0.0112 % and 0.0113 % at 1 pF, so the figures at 1e-4 lie within about 0.002 % of converged ones. This INL leaves out mismatch. Adding the follower's offset over 40 mismatch samples to these points (second review, case 1) is not built yet and stays in the reason of the pending row channel:spec:inl. Beside it, the follower's largest offset step over those samples is 2.42 mV (sample 38, offset_step in docs/opamp.md).

With 100 ns drive edges INL still holds (0.0088 % and 0.0101 %), but inn falls to -0.327 V and rises to 0.656 V, and the inn row of the fast case fails. Design review R4 lost the feedback charge through S1's drain junction in such a dip. Here inn touches only S1's rhigh end, the MIM top plates of C1 and C2 and A1's gates, so no junction sits on inn. The nearest one, the drain of S1's gate behind its rhigh chain, fell only to -0.266 V in the 1 pF staircase, where inn reached its lowest (a scratch rerun of the fast deck that printed that node). The case stays listed (miss:channel_inl:fast_edge in signoff/pending), because the 1 us edge is what the channel is specified for.

channel_inl took 413 s of CPU over its nine corner runs (42 s to 52 s each) and 47 s for the fast case, measured by rerunning the run's decks with `/usr/bin/time`, under the 1.5 CPU-min of the plan's budget for one corner.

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

channel_idd took 22 s of CPU over its 18 runs (1.1 s to 1.4 s each), measured by rerunning the run's decks with `/usr/bin/time`.

### Planted fault

classab_bias_wide (tests/faults/classab_bias_wide.patch) doubles the width of bm4 in design/sizes.toml, the NMOS that sinks the current of the class-AB control's PMOS stack (dp1, dp2), and the fault's build runs `make netlist`. signoff plants it in a copy of the project, whose cells/opamp.spice is then rebuilt with bm4 at 9.98 um, and simulates the supply_current row on that copy. In `signoff run signoff/channel.toml --only faults -v` on 2026-12-23 it was caught by spec:supply_current/schematic, with 561.9 uA at ff_cold, 3.465 V and 37 of the 54 values over 400 uA, while the same row passed on the unpatched copy.
