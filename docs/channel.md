# Channel

The channel is the thesis's switched-capacitor charge amplifier built around two of our op-amps. The sensor Cx sits between the square-wave drive and inn, A1's inverting input, which the loop holds at vmid. C1 (four units) is always across inn and gout, and C2 (four more) joins it through S2 when fbsel is high, or parks on vpark through S3 when it is low, so the feedback is 0.5 pF or 1 pF. S1 resets the feedback while the drive is high, S4 samples gout onto C3 (16 units) in the low half-period, and the follower A2 drives out. `leasizer netlist` writes cells/channel.spice from design/channel.toml and design/sizes.toml.

The cells are those of docs/cells.md, docs/opamp.md and docs/switches.md, and every unit is a repeated cunit instance of 125 fF. Three local inverters make the complementary gate signals of reset, sample and fbsel. The 10 uA reference at ibias goes into an NMOS diode (bn), whose mirror (bm) feeds a PMOS diode (bpd), and two PMOS outputs of that diode (bp1, bp2) each source 10 uA into the ibias pin of one op-amp.

The channel does not reject a supply change within a cycle. A change of vdd between S1 opening and S4 opening reaches the held output with little attenuation, so vdd must be quiet over that interval. The PSRR figures of docs/opamp.md are those of the op-amp as a follower, not the channel's.

## Gain bench

benches/channel_gain.sp recovers Cx from the thesis's falling step from 2.5 V to 1.5 V, at vmid = vpark = 0.5 V, with the 2 pF stray from inn to vss, 10 pF on out and the 10 uA reference into ibias. It runs Cx = 0.5 pF, 998 fF and 1.103 pF at both feedback settings. A cycle lasts 100 us and starts at the drive's rising edge. Reset is closed from 10 us to 40 us, the drive falls at 50 us and rises at 100 us with 1 us edges, and sample is closed from 70 us to 80 us. The held output of a cycle is read at 169 us, 1 us before sample closes again. The drive is 2.5 V less a depth (1 V) times a pattern of zeros and ones, so that one source sets the step. Transients run with reltol = 1e-5, a 100 ns maximum step and one thread (see "Cycle order" below for the tolerance).

A reading is the held output of a step cycle minus the held output of a cycle at the same setting with the drive held static (second design review, case 2), so A1's offset, S1's charge and A2's offset drop out. The bench prints, as absolute values:

| Figure | Formula | Printed for |
|---|---|---|
| cx_error_pct | reading x nominal Cf / 1 V against the true Cx (Cf = 0.5 pF or 1 pF, the step measured on the drive) | every Cx at both settings (6) |
| cal_error_pct | 0.5 pF x reading(Cx) / reading(0.5 pF) against the true Cx | 998 fF and 1.103 pF at both settings (4) |
| ratio_error_pct | reading at 0.5 pF feedback / reading at 1 pF, against 2 | every Cx (3) |
| static_order_uv | a static cycle after a step cycle against the static cycle before it, same setting, in uV | the reference at both settings, and each sensor at 0.5 pF (4) |
| inn_min, inn_max | lowest and highest inn over all transients (design review R4) | once |

Three transients carry the fourteen cycles that this needs, and Cx is changed between them with `alter`:

| Transient | Cx | Cycles | Length |
|---|---|---|---|
| 1 | 0.5 pF | static, step, static at 0.5 pF feedback, then static, step, static at 1 pF | 670 us |
| 2 | 998 fF | static, step, static at 0.5 pF, then a step at 1 pF | 470 us |
| 3 | 1.103 pF | the same | 470 us |

The readings take both static levels from the first transient, the static cycles that come before its steps, and these serve all three sensors. Each transient starts with reset closed until 40 us and sample closed for its first 5 us, so that the operating point has a path to inn and the hold starts at the gain stage's level. FBSEL changes 25 us into a cycle, while reset is closed. A transient that stops early, or never starts, leaves every figure that rests on it unprinted, and inn_min and inn_max are printed only when all three finish. Every transient starts from ngspice's const plot, so one that leaves no plot of its own is measured there and fails, rather than being read from the run before it.

### Cycle order

A static cycle after a step cycle is the falling order. The hold comes down by the step's height in the 10 us sample (up to 2.2 V for 1.103 pF at the 0.5 pF setting), and whatever it keeps of the level before shows as a difference from the static cycle before the step. Our own row cx_recovery_order holds every static_order_uv within 30 uV at every corner (design review R22). The same 30 uV bounds S4's on-resistance with C3 (docs/switches.md). With attempt 9 of the op-amp, whose idle NMOS tail floated, the bench had to order its cycles so that the held level only rose, because after a fall A2's tail settled slowly and moved the hold by 0.34 mV at tt. With the idle current of attempt 10 (docs/opamp.md) the order no longer matters, and the readings are taken the same way in either order.

At reltol = 1e-4 the transient's own error left 11 uV to 32 uV in a held level after a fall at ff_cold with VMID = 0.4 V, and 1.1 uV at 1e-5 (scratch runs of the bench on 2026-12-23). The bench therefore runs at 1e-5. At tt a corner took 29.4 s of CPU at 1e-5 against 23.5 s at 1e-4, and channel_gain took 353.5 s of CPU over its ten runs of the sign-off of 2026-12-23 (31.5 s to 44.7 s each, rerun with `/usr/bin/time`), against 157.8 s over nine runs before, with its shorter transients at 1e-4. The other channel benches stay at 1e-4: their rows are far coarser than the solver's error.

### Slewing case

With the parameter slew set to 1 the bench runs one more case: VMID = vpark = 0.4 V and a 1.028 V step, so that 998 fF at the 0.5 pF setting holds 2.45 V, and A2's hold slews from 0.4 V up through its input pairs' hand-over and back. It runs the reference and 998 fF only, once at the bench's reltol and once more at 1e-4, prints cal_error_pct, ratio_error_pct and static_order_uv of the first pass, and prints reltol_change_pct, the largest change of the two calibrated readings and the two gain ratios between the passes, in percentage points. With attempt 9 such a cycle at ff_cold stopped ngspice with "timestep too small" at reltol 1e-4, and our own rows run the case at ff_cold:

| Row | Figure | Bar |
|---|---|---|
| gain_ratio_slewing | ratio_error_pct | <= 0.2 % |
| cx_recovery_calibrated_slewing | cal_error_pct | <= 0.5 % |
| cx_recovery_order_slewing | static_order_uv | <= 30 uV |
| cx_recovery_reltol | reltol_change_pct | <= 0.02 percentage points |

tests/gain_bench.rs runs the whole deck around a behavioural channel (ideal switches, capacitors of chosen value, an amplifier of gain 1e6) and compares every printed figure with its closed form within 0.003 percentage points. Offsets of 2.5 mV in both amplifiers leave every calibrated figure under 0.003 % and every static_order_uv under 1 uV. Four cases sit just past a limit and must print just past it: both feedback halves 1.05 % small (cx_error_pct 1.05 %), C2 0.42 % large (ratio_error_pct 0.21 %), a bent follower that calibrates 1.103 pF at 0.5 pF feedback 0.52 % high, and S4 at 447.5 kOhm, which keeps 31 uV of 1.103 pF's 2.206 V fall and 28 uV of 998 fF's, each within 0.5 uV of its closed form. A transient that stops leaves its figures and inn's range unprinted, and operating points that fail in the two sensors' transients leave only the reference's figures. For the slewing case the test inserts an alter of the behavioural channel after the bench's change of solver setting, so that the second pass differs: C2 0.042 % larger moves both gain ratios by 0.021 points and reads just past the 0.02 bar, 0.038 % reads just inside, and C1 0.03 % larger in the sensor's run alone moves a calibrated reading most, which the bench then takes as the largest change.

### Results

From `signoff run signoff/channel.toml -v` on 2026-12-23, the whole sign-off with attempt 11 of the op-amp (attempt 10 with its cascode bias decoupled, docs/opamp.md), on the schematic (the channel has no layout yet). At tt:

| Cx | cx_error_pct at 0.5 pF | cx_error_pct at 1 pF | cal_error_pct at 0.5 pF | cal_error_pct at 1 pF | ratio_error_pct |
|---|---|---|---|---|---|
| 0.5 pF | 0.1025 | 0.0956 | reference | reference | 0.0069 |
| 998 fF | 0.0962 | 0.0983 | 0.0063 | 0.0027 | 0.0021 |
| 1.103 pF | 0.0977 | 0.0970 | 0.0049 | 0.0014 | 0.0006 |

cx_recovery holds with 0.103 % at worst against its 1 % row, as with attempt 10. Over all nine corners:

| Corner | Worst cal_error_pct | Worst ratio_error_pct | Worst static_order_uv | inn_min | inn_max |
|---|---|---|---|---|---|
| tt | 0.0063 % | 0.0069 % | 0.1 uV | 0.4483 V | 0.5483 V |
| ss_hot | 0.0103 % | 0.0091 % | 0.4 uV | 0.4415 V | 0.5550 V |
| ss_cold | 0.0060 % | 0.0091 % | 16.5 uV | 0.4539 V | 0.5436 V |
| ff_hot | 0.0197 % | 0.0251 % | 0.3 uV | 0.4428 V | 0.5522 V |
| ff_cold | 0.0042 % | 0.0080 % | 0.3 uV | 0.4560 V | 0.5410 V |
| sf_hot | 0.0102 % | 0.0114 % | 0.1 uV | 0.4426 V | 0.5533 V |
| sf_cold | 0.0035 % | 0.0067 % | 0.4 uV | 0.4551 V | 0.5423 V |
| fs_hot | 0.0075 % | 0.0079 % | 0.0 uV | 0.4423 V | 0.5542 V |
| fs_cold | 0.0052 % | 0.0074 % | 0.3 uV | 0.4546 V | 0.5424 V |

cx_recovery_calibrated (0.5 %) and gain_ratio (0.2 %) hold at every corner, at worst 0.0197 % and 0.0251 %, both at ff_hot, against 0.0198 % and 0.0251 % with attempt 10 and 0.0569 % and 0.0637 % with attempt 9. No figure of the table moved by more than 0.0007 percentage points or 0.2 uV from attempt 10's. inn stays between 0.441 V and 0.555 V. cx_recovery_order holds with 16.5 uV at worst, at ss_cold, where the four static_order_uv figures (7.4 uV, 3.5 uV, 14.8 uV and 16.5 uV) follow the falls before them (1 V, 0.5 V, 2.0 V and 2.2 V), about 7.5 uV a volt, as an RC memory of the hold does. exp(-10 us / RC) = 7.5e-6 gives RC = 0.85 us, or 386 kOhm with C3 at the slow MIM corner (2.2 pF), against S4's predicted worst of 346 kOhm over the corners, so A1's output and the switch's gate edges take the rest. At a 2.45 V fall that leaves about 18 uV, inside 30 uV. At every other corner it is under 0.5 uV.

The slewing case at ff_cold read 0.0028 % calibrated, 0.0071 % gain ratio, 0.5 uV of memory and 0.0063 percentage points between the two solver settings, against 0.0027 %, 0.0069 %, 1.1 uV and 0.0028 points with attempt 10. The change between solver settings more than doubled but keeps a third of its 0.02 bar. With attempt 9 it stopped with "timestep too small ... trouble with node ibias".

The case of the op-amp repair that showed the memory, ss_cold with the fast MIM corner (cap_bcs), was run once outside CI (scratch decks on 2026-12-23, the bench as it was before with attempt 9, and the bench as it is with attempt 10):

| Supply | Attempt 9, rising-only bench, reltol 1e-4 | Attempt 10, this bench, reltol 1e-5 | Attempt 10, this bench, reltol 1e-4 |
|---|---|---|---|
| 3.3 V | gain_ratio 0.1823 % | 0.0057 % | 0.0054 % |
| 3.465 V | gain_ratio 0.2140 % | 0.0068 % | 0.0073 % |

### Planted fault cf_unit_short

tests/faults/cf_unit_short.patch is the netlist half of the fault. The netlister ties the bottom plate of the first C1 unit to its top plate, so the unit sits on inn alone and C1 is three units. The spec run simulates the committed cells/channel.spice, so the [[fault]] entry rebuilds it in the copy with `make netlist` before the row cx_recovery is run. The tiler's half comes with the feedback array's layout.

The whole `signoff run signoff/channel.toml -v` of 2026-12-23 caught it: "caught by spec:cx_recovery/schematic: 33.20428 % (at most 1) at tt; 6 values from 14.174 to 33.204, 6 outside". Before the unit was sized to 125 fF the clean schematic missed cx_recovery, and signoff could not judge the fault ("spec:cx_recovery fails without the fault too, so it can catch nothing").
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

From `signoff run signoff/channel.toml -v` on 2026-12-23, the whole sign-off with attempt 11 of the op-amp (cascode bias decoupled), on the schematic (the channel layout is not drawn yet):

| Corner | Gain, 0.5 pF | INL, 0.5 pF | Gain, 1 pF | INL, 1 pF | inn, lowest | inn, highest |
|---|---|---|---|---|---|---|
| tt | 1.9944 | 0.0095 % | 0.9970 | 0.0043 % | 0.126 V | 0.261 V |
| ss_hot | 1.8148 | 0.0062 % | 0.9072 | 0.0063 % | 0.104 V | 0.278 V |
| ss_cold | 1.8158 | 0.0074 % | 0.9076 | 0.0299 % | 0.128 V | 0.386 V |
| ff_hot | 2.2096 | 0.0080 % | 1.1049 | 0.0085 % | 0.126 V | 0.260 V |
| ff_cold | 2.2133 | 0.0110 % | 1.1064 | 0.0085 % | 0.145 V | 0.246 V |
| sf_hot | 1.9929 | 0.0073 % | 0.9963 | 0.0070 % | 0.116 V | 0.268 V |
| sf_cold | 1.9949 | 0.0097 % | 0.9972 | 0.0058 % | 0.138 V | 0.289 V |
| fs_hot | 1.9935 | 0.0078 % | 0.9966 | 0.0097 % | 0.115 V | 0.270 V |
| fs_cold | 1.9949 | 0.0058 % | 0.9972 | 0.0054 % | 0.137 V | 0.285 V |

| Row | Bar | Worst | Where | Attempt 10 |
|---|---|---|---|---|
| inl | <= 0.1 % | 0.0299 % | ss_cold, 1 pF | 0.0313 % |
| inl_inn_min | >= -0.1 V | 0.104 V | ss_hot | 0.104 V |
| inl_inn_max | <= 3.4 V | 0.386 V | ss_cold | 0.387 V |
| inl_stair_bottom | 0.18 V to 0.22 V | 0.1980 V to 0.2005 V | ff_hot and ff_cold | 0.1980 V to 0.2005 V |
| inl_stair_top | 3.08 V to 3.12 V | 3.0995 V to 3.1007 V | ss_cold and ff_hot | 3.0994 V to 3.1006 V |
| inl_fast_edge | <= 0.1 % | 0.0086 % | tt | 0.0083 % |
| inl_fast_edge_inn_min | >= -0.1 V | -0.331 V, missed | tt | -0.331 V |
| inl_fast_edge_inn_max | <= 3.4 V | 0.661 V | tt | 0.661 V |

The attempt 10 column is the same command's run of 2026-12-23 before the decoupling. The INL of single corners and settings moved by up to 0.005 percentage points either way (tt at 0.5 pF from 0.0047 % to 0.0095 %), which is the size of the spread between corners and far under the row. With attempt 9 the worst INL was 0.0240 %, also at ss_cold and 1 pF, and every other corner and setting read between 0.005 % and 0.018 %. The gain follows the MIM corners (1.81 at ss and 2.21 at ff for the 0.5 pF setting), and the staircase set from it ends within 1 mV of 3.1 V everywhere. At tt the gain reads 0.3 % under the nominal Cx / Cf of 2 with the 125 fF unit, where the 9 um unit of the first runs read 1.5 % over. INL is under a quarter of the limit at every corner and setting. With the 9 um unit, rerunning the tt deck at reltol = 1e-5 and 1e-6 gave figures within about 0.002 % of those at 1e-4, so the bench's figures are converged to that level. This INL leaves out mismatch, which the goal inl_with_offset adds (see Mismatch below). Beside it, the follower's largest offset step over the 40 samples is 2.82 mV (sample 3, offset_step in docs/opamp.md).

With 100 ns drive edges INL still holds (0.0086 % at worst), but inn falls to -0.331 V and rises to 0.661 V, and the inn row of the fast case fails. Design review R4 lost the feedback charge through S1's drain junction in such a dip. Here inn touches only S1's rhigh end, the MIM top plates of C1 and C2 and A1's gates, so no junction sits on inn. The nearest one, the drain of S1's gate behind its rhigh chain, fell only to -0.266 V in the 1 pF staircase, where inn reached its lowest (a scratch rerun of the fast deck with the 9 um unit that printed that node). The case stays listed (miss:channel_inl:fast_edge in signoff/pending), because the 1 us edge is what the channel is specified for.

channel_inl took 435 s of CPU over its nine corner runs (43 s to 58 s each) and 49 s for the fast case, measured with the 125 fF unit by rerunning the decks of the spec run of 2026-12-23 with `/usr/bin/time`, under the 1.5 CPU-min of the plan's budget for one corner.

## Supply-current bench

benches/channel_idd.sp holds reset and sample closed and FBSEL low, with a static drive, Cx = 1 pF, the 2 pF stray and 10 pF on out. A1 then follows VMID through S1, and A2 follows A1 through S4, so both op-amps sit at the same level. A DC sweep of VMID (vpark follows it) from 0.2 V to 3.1 V in 50 mV steps gives idd, the current out of the vdd source, at 0.2 V, 1.65 V and 3.1 V. It counts the 10 uA reference, which the bench feeds from vdd. Nothing is printed unless the sweep reached 3.1 V. A 1 TOhm shunt from every node to ground lets the sweep converge at ss_cold and fs_cold, where some points needed ngspice's transient fallback without it. It moved idd at tt by at most 5 nA.

The bias current of each op-amp is read from a source, because an extracted netlist renumbers the devices and a missing device vector would void the run (design review R21). A replica op-amp, unpowered and with every pin but ibias on vss, has its ibias pin held by a VCVS at the level of A1's bias net (ib1, and ib2 for A2), through a 0 V source. Only the replica's bias diode conducts there, so the current in that source is the current of A1's own bias diode at the same voltage. At ff_cold and 3.3 V it read 10.20713 uA against 10.20712 uA from the diode's device vector in the same deck (a scratch run on 2026-12-23), and at tt the two agreed to seven digits. A first version powered the replicas from a supply of their own as followers at 1.65 V, and at ff_cold every point of the sweep then needed ngspice's transient fallback, over 12 CPU-minutes a run. The replicas draw nothing from vdd. When the channel is drawn, ib1 and ib2 must be labelled in its top cell.

The locked row supply_current holds idd to 400 uA at 3.3 V and 3.465 V, every value printed. Own rows hold each op-amp's bias (bias_a1, bias_a2) within 10 % of 10 uA (design review R16), and inn within 0.1 V of the rails. tests/channel_benches.rs runs the bench around a behavioural channel whose current is a known function of VMID, and whose op-amps are a kit NMOS diode fed 9.5 uA and 10.5 uA. The three idd values come out at their levels in order and equal the model's current exactly, so the replicas add nothing to idd (400.9 uA at 3.1 V, just past the limit, is printed as it is), the two bias currents are told apart in both orders, and a channel that cannot be solved above 3.0 V prints nothing.

### Results

From `signoff run signoff/channel.toml -v` on 2026-12-23, with attempt 11 of the op-amp, on the schematic, idd in uA. Every figure is the one of attempt 10, because the decoupling carries no DC current:

| Corner | 0.2 V, 3.3 V | 1.65 V, 3.3 V | 3.1 V, 3.3 V | 0.2 V, 3.465 V | 1.65 V, 3.465 V | 3.1 V, 3.465 V |
|---|---|---|---|---|---|---|
| tt | 300.7 | 320.5 | 343.5 | 303.5 | 323.7 | 347.8 |
| ss_hot | 297.8 | 315.5 | 333.1 | 300.2 | 318.3 | 337.1 |
| ss_cold | 296.2 | 319.5 | 342.9 | 299.3 | 323.3 | 348.0 |
| ff_hot | 304.1 | 319.7 | 345.8 | 306.7 | 322.5 | 350.0 |
| ff_cold | 304.2 | 325.2 | 359.3 | 307.5 | 329.1 | 364.2 |
| sf_hot | 300.3 | 317.6 | 337.4 | 302.8 | 320.5 | 341.4 |
| sf_cold | 299.5 | 323.5 | 348.7 | 302.6 | 327.4 | 353.5 |
| fs_hot | 301.4 | 317.3 | 340.8 | 303.9 | 320.1 | 344.9 |
| fs_cold | 300.7 | 324.3 | 353.4 | 304.0 | 328.1 | 358.3 |

| Row | Bar | Worst | Where |
|---|---|---|---|
| supply_current | <= 400 uA | 364.2 uA | ff_cold, 3.1 V, 3.465 V |
| supply_current_bias_a1 | 9 uA to 11 uA | 10.15 uA to 10.23 uA | every corner, level and supply |
| supply_current_bias_a2 | 9 uA to 11 uA | 10.15 uA to 10.23 uA | every corner, level and supply |
| supply_current_inn_min, supply_current_inn_max | >= -0.1 V, <= 3.4 V | 0.199 V, 3.100 V | ff_hot, ss_cold |

With attempt 9 of the op-amp the channel drew 240.0 uA to 392.5 uA (worst at ff_cold, 3.1 V, 3.465 V), 143 uA more at the top level than at the bottom, because each op-amp's output PMOS and its returned-current mirror carried the rise. With attempt 10 it draws 296.2 uA to 364.2 uA. The worst point is 28.3 uA lower, and the rise from 0.2 V to 3.1 V is 57 uA at ff_cold, 3.465 V, the output pair's own rise in both op-amps (docs/opamp.md). At 0.2 V the channel draws about 56 uA more than before, because each op-amp now spends its NMOS tail's current at every level. We aim at a channel of 250 uA, so this is a step away from that aim at the low levels, taken to keep the class-AB branch's current at every level.

channel_idd took 42.8 s of CPU over its 18 runs (1.7 s to 3.0 s each), measured by rerunning the decks of that run with `/usr/bin/time`, against 23 s before the replicas joined it.

### Planted fault

classab_bias_wide (tests/faults/classab_bias_wide.patch) doubles the width of bm4 in design/sizes.toml, the NMOS that sinks the current of the class-AB control's PMOS stack (dp1, dp2), and the fault's build runs `make netlist`. signoff plants it in a copy of the project, whose cells/opamp.spice is then rebuilt with bm4 at 9.98 um, and simulates the supply_current row on that copy. In the whole `signoff run signoff/channel.toml -v` of 2026-12-23, with attempt 11 of the op-amp as with attempt 10, it was caught by spec:supply_current/schematic, with 519.5 uA at ff_cold, 3.465 V and all 54 values over 400 uA, while the same row passed on the unpatched copy (561.9 uA with attempt 9).

## Noise bench

benches/channel_noise.sp, which benches/noise_slots.sh writes from benches/channel_noise.in, runs the switching channel with the 1 pF sensor, the 2 pF stray and 10 pF on out, at VMID = 0.5 V and the gain bench's timing, with A1's and S1's noise brought in as sources sized from .noise at each corner. It prints the held output's noise at both settings, each term apart, the dynamic range and inn's range, which our own rows output_noise_inn_min and output_noise_inn_max hold within 0.1 V of the rails. docs/noise.md describes the method, its checks and the results.

## Mismatch

With every reading taken against the static-drive reading, A1's offset and S1's injected charge drop out. What mismatch leaves is A2's offset, which steps where its input pairs hand over (second design review, case 1). benches/channel_mismatch.sp sweeps one follower from 0.2 V to 3.1 V in 50 mV steps, which contain the plan's 0.1 V steps and let each point start from its neighbour. signoff runs it over the 40 fixed-seed mismatch samples at tt. It prints two figures per sample:

| Figure | What it is |
|---|---|
| inl_offset_pct | the offset's largest deviation from its own end-point line over 0.2 V to 3.1 V, in % of 2.9 V |
| cal_offset_pct | the largest error that the offset adds to 998 fF or 1.103 pF calibrated on 0.5 pF, at channel_gain's held levels (0.5 V static, 0.5 V + Cx / Cf x 1 V stepped), at both settings |

The deviation from the end-point line is linear in the points, so the INL with mismatch is at most the nominal INL plus inl_offset_pct. A calibrated error adds likewise to first order. Two goals of signoff/channel.toml hold those sums: inl_with_offset is the worst nominal INL over the nine corners plus the worst inl_offset_pct over the samples, held to 0.1 %, and calibrated_with_offset is the same for cx_recovery_calibrated, held to 0.5 %. Using the worst of each side over corners and samples makes both sums bounds, not estimates.

From `signoff run signoff/channel.toml -v` on 2026-12-23, with attempt 11 of the op-amp, and the same command's run of that day with attempt 10:

| Figure | Worst | Where | Goal | With attempt 10 | With attempt 9 |
|---|---|---|---|---|---|
| inl_offset_pct | 0.0379 % | tt, sample 3 | | 0.0379 % | 0.0364 %, sample 38 |
| cal_offset_pct | 0.128 % | tt, sample 3 | | 0.128 % | 0.118 %, sample 38 |
| inl_with_offset | 0.0678 % | 0.0299 % + 0.0379 % | at most 0.1 %, met | 0.0692 % | 0.0604 % |
| calibrated_with_offset | 0.147 % | 0.0197 % + 0.128 % | at most 0.5 %, met | 0.147 % | 0.175 % |

Sample 3 is the one whose offset steps by 2.82 mV between 0.2 V and 3.1 V (offset_step in docs/opamp.md). The two rows are stretch rows of our own and gate nothing, and the goals carry the bars. tests/offset_bench.rs runs the bench's control block around a behavioural follower whose offset steps by 2 mV at 2.0 V or by -1 mV at 1.0 V, and holds both figures to their closed forms within 1e-6 percentage points. A sweep that stops short of 3.1 V prints neither figure.

tests/channel_seed.rs compares the method with one full channel transient with mismatch. It runs the gain bench's timing for 0.5 pF and 998 fF at the 0.5 pF setting (a static cycle, then the step), once on the nominal models and once on the kit's mismatch sections at seed 1, and reads both out and the hold node. The method takes the nominal readings and moves each by the follower's own offset at its two held levels (out minus the hold node in the mismatched run), which is what channel_mismatch assumes is all that mismatch leaves. The calibrated 998 fF must then agree with the mismatched channel's within 0.05 % of reading. In `cargo test --release --locked --test channel_seed -- --nocapture` on 2026-12-23, with attempt 10 of the op-amp, the mismatched channel read 998.016 fF and the method 998.096 fF, 0.008 % apart (the nominal channel read 998.092 fF, and the follower's offset moved the two held levels by 0.017 mV and 0.040 mV). With attempt 9 they read 998.017 fF and 998.073 fF. At this seed A2's offset barely differs between the two levels, so the readings barely move, and the test shows chiefly that A1's offset, S1's charge and the units' mismatch drop out of a calibrated reading. The four transients take 17 s of CPU. A missing, doubled or unreadable level fails the test.


channel_mismatch took 21 s of CPU over its 40 runs, measured by rerunning that run's decks with `/usr/bin/time`.
