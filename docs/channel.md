# Channel

The channel is the thesis's switched-capacitor charge amplifier built around two of our op-amps. The sensor Cx sits between the square-wave drive and inn, A1's inverting input, which the loop holds at vmid. C1 (four units) is always across inn and gout, and C2 (four more) joins it through S2 when fbsel is high, or parks on vpark through S3 when it is low, so the feedback is 0.5 pF or 1 pF. S1 resets the feedback while the drive is high, S4 samples gout onto C3 (16 units) in the low half-period, and the follower A2 drives out. `leasizer netlist` writes cells/channel.spice from design/channel.toml and design/sizes.toml.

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

From `signoff run signoff/channel.toml --only spec -v` on 2026-12-23, on the schematic (the channel has no layout yet), with the 9 um unit of 122.9 fF. At tt:

| Cx | cx_error_pct at 0.5 pF | cx_error_pct at 1 pF | cal_error_pct at 0.5 pF | cal_error_pct at 1 pF | ratio_error_pct |
|---|---|---|---|---|---|
| 0.5 pF | 1.6679 | 1.6776 | reference | reference | 0.0096 |
| 998 fF | 1.6784 | 1.6730 | 0.0103 | 0.0046 | 0.0053 |
| 1.103 pF | 1.6720 | 1.6761 | 0.0041 | 0.0015 | 0.0040 |

cx_recovery misses its 1 % row by the 1.7 % that four 122.9 fF units leave (design review R13). A scratch copy with the unit at 9.08 um gave cx_error_pct of 0.094 % to 0.106 % at tt (`signoff sim signoff/channel.toml channel_gain --corner tt`, 2026-12-23). Over all nine corners:

| Corner | cx_error_pct (not judged) | Worst cal_error_pct | Worst ratio_error_pct | inn_min | inn_max | CPU |
|---|---|---|---|---|---|---|
| tt | 1.668 to 1.678 % | 0.0103 % (998 fF, 0.5 pF) | 0.0096 % (0.5 pF) | 0.4453 V | 0.5512 V | 16.9 s |
| ss_hot | 7.443 to 7.499 % | 0.0546 % (998 fF, 1 pF) | 0.0607 % (0.5 pF) | 0.4378 V | 0.5584 V | 15.9 s |
| ss_cold | 7.443 to 7.453 % | 0.0116 % (998 fF, 0.5 pF) | 0.0085 % (998 fF) | 0.4523 V | 0.5448 V | 19.1 s |
| ff_hot | 12.716 to 12.754 % | 0.0341 % (998 fF, 1 pF) | 0.0216 % (998 fF) | 0.4386 V | 0.5560 V | 17.9 s |
| ff_cold | 12.848 to 12.865 % | 0.0049 % (998 fF, 0.5 pF) | 0.0143 % (1.103 pF) | 0.4538 V | 0.5432 V | 20.2 s |
| sf_hot | 1.628 to 1.706 % | 0.0585 % (998 fF, 1 pF) | 0.0678 % (0.5 pF) | 0.4389 V | 0.5568 V | 17.4 s |
| sf_cold | 1.663 to 1.705 % | 0.0413 % (1.103 pF, 0.5 pF) | 0.0366 % (0.5 pF) | 0.4535 V | 0.5437 V | 20.0 s |
| fs_hot | 1.643 to 1.690 % | 0.0377 % (998 fF, 1 pF) | 0.0458 % (0.5 pF) | 0.4379 V | 0.5579 V | 17.2 s |
| fs_cold | 1.695 to 1.706 % | 0.0101 % (998 fF, 0.5 pF) | 0.0105 % (998 fF) | 0.4527 V | 0.5444 V | 20.7 s |

cx_recovery_calibrated (0.5 %) and gain_ratio (0.2 %) hold at every corner, at worst 0.0585 % and 0.0678 %, both at sf_hot. inn stays between 0.438 V and 0.558 V, well inside the 0.1 V from either rail that design review R4 asks. The own rows inn_low and inn_high judge that, but as stretch rows for now, which gate nothing. Their extracted items would fail until the channel is drawn, and the locked pending list has no row that could hold them. The CPU time is that of the spec run's nine decks, rerun from build/signoff/channel/spec/channel_gain with `/usr/bin/time` and the kit's .spiceinit. It is 165.3 s in all, 15.9 s to 20.7 s a corner, against the plan's 1.5 CPU-min a corner after extraction. The machine was shared, and the same figures took 150.8 s in an earlier run of the day.

### Memory in the op-amps

Each op-amp's NMOS pair is off below its hand-over (about 1.5 V at tt), and its tail node (ns) is then held by leakage alone. In this bench A1's inputs sit at 0.5 V, so its tail floats throughout, and A2's floats whenever the hold is below the hand-over. The node moves slowly after A2's input falls and couples into the 2 pF hold through the pair's gate capacitance. In a scratch run at tt, a static cycle that followed a step at 1 pF feedback (held level 1.62 V) read 0.34 mV above the static cycle's steady level. The bench therefore orders its cycles so that the held level only rises.

The same node makes ngspice's operating point uncertain. At ss_cold the operating point at reltol = 1e-4 put A1's tail at 0.515 V, and at 1e-5 at 0.246 V, and the held outputs of the two runs then differed by up to 1.5 mV. The figures of the bench were checked against two scratch variants on 2026-12-23: one with every cycle repeated three times and read on the third, and one at reltol = 1e-5.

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

`signoff run signoff/channel.toml --only faults -v` on 2026-12-23 could not judge it: "spec:cx_recovery fails without the fault too, so it can catch nothing", because the clean schematic misses the row with the 9 um unit. The fault is therefore listed as pending. In a scratch copy with the unit at 9.08 um, the same check passed: "caught by spec:cx_recovery/schematic: 33.20491 % (at most 1) at tt; 6 values from 14.175 to 33.205". With the 9 um unit, a scratch run of the tt deck on the faulted netlist read 0.5 pF and 998 fF 35.6 % high at 0.5 pF feedback and every Cx 16.2 % high at 1 pF, while 1.103 pF at 0.5 pF feedback clipped at the rail (26.9 %).
