# Op-amp

The op-amp is a rail-to-rail class-AB amplifier for the charge amplifier (A1) and the output follower (A2). A PMOS and an NMOS input pair drive a folded-cascode summing stage. A floating class-AB control drives a common-source hv PMOS and hv NMOS output pair, and two Miller capacitors run from the output to the sources of the output-side cascodes. Every device is a kit device (sg13_hv_nmos, sg13_hv_pmos, cap_cmim). The bias comes from the 10 uA that the ibias port sinks, through the op-amp's own mirrors.

| Port | Direction | Function |
|---|---|---|
| inp | input | non-inverting input |
| inn | input | inverting input |
| out | output | output, up to 10 pF |
| ibias | input | 10 uA reference current, sunk by an NMOS diode |
| vdd, vss | supply | 3.3 V and ground |

`leasizer size` writes design/sizes.toml from the [opamp] targets in design/channel.toml and the gm/ID tables (docs/gmid.md), and `leasizer netlist` writes cells/opamp.spice from it.

## Operation

The PMOS pair (p1, p2) covers the lower part of the input range and the NMOS pair (n1, n2) the upper part. Where both conduct, the input gm would double, and phase margin sized for the double gm would cost GBW at the ends (design review R3). We control gm with a current switch. The PMOS pair's 20 uA tail (pt) also feeds a PMOS switch (psw) whose gate sits at vref, two NMOS diodes above ground (dr1, dr2), 1.69 V at tt. As the common source of the PMOS pair rises past vref plus a threshold, the switch takes over the tail current, and the mirror nsd and nst hands it to the NMOS pair. The sum of the two tails therefore stays 20 uA. At tt the tail moves from one pair to the other between 1.5 V and 2.1 V, and both carry the same current at 1.8 V (a DC sweep of the follower in a scratch run).

The NMOS pair draws its current out of the top folding nodes. Without a remedy, the summing branches then carry 10 uA less when the NMOS pair conducts, and the floating class-AB control, whose current sets the output current through its translinear loop, moved the output quiescent current from 4 uA to 55 uA over the input range (attempt 1). A second output of the switch mirror (nsx) feeds a PMOS mirror (pcd, pxa, pxb) that returns the switch current into the top folding nodes, so the branches keep their current at every input level.

The summing stage has quiet current sources: the top PMOS sources (pa, pb) and the bottom NMOS mirror (na, nb) are 5 um long at a gm/ID near 5, because their flicker noise reached 68 % of the 1 kHz noise when they were 2 um long (attempt 5). The floating current source (fpa, fna) on the mirror side keeps both branches equal. The class-AB control (fpb, fnb) has its gates at two stacks of diodes (dp1 and dp2 from vdd, dn1 and dn2 from vss), each a replica of an output device six times narrower and of a floating device, so about 6 x 5 uA flows in the output pair at rest.

Miller capacitors cmp and cmn (cap_cmim, 33.32 um square, 1.67 pF each) run from the output to p1b and n1b, the sources of the output-side cascodes. Their bottom plates (Metal5) are on the output, the low-impedance side.

## Sizing

Every device is either sized on its own or scaled from another device of the same length by the ratio of their currents, so that mirrors keep their ratios exactly. A device sized on its own gets W = I / (ID/W) from the tt table at its target gm/ID, with VDS = 0.8 V and VSB = 0 V, split into fingers of at most 10 um, the widest that the kit's models hold. The two Miller capacitors share C = gm / (2 pi GBW) with the lower of the two input pairs' gm at ss_hot, the slowest corner, and a GBW target of 6 MHz, 20 % over the row.

| Sizing point | Where | Target |
|---|---|---|
| GBW, lowest input gm | ss_hot, one pair conducting | 6 MHz for the Miller capacitors |
| phase margin, highest gm | ff_cold, both pairs conducting (about 1.8 V) | 55 degrees, held with an output pair of 30 uA each at rest |
| gain at the top input level | ff_hot, sf_hot at 3.1 V (3.3 V) and 2.935 V (3.135 V) | 2 um input pairs, 1.5 um cascodes and 5 um folding sources |

Design review R2 asks the first stage alone for 76 dB, so that the loop gain holds at the top input level of the hot corners. This sizing does not reach it. tests/first_stage.rs measures the gain from the inputs to the gate of the output PMOS (p2b) with the loop closed at DC through 1 TH. It gave 55.4 dB at ff_hot and 60.3 dB at sf_hot (3.1 V, 3.3 V), and 54.8 dB and 59.8 dB at 2.935 V and 3.135 V. The whole open-loop gain there is 82.7 dB to 88.2 dB, so open_loop_gain holds with 11 dB in hand. The four cases are listed misses (miss:first_stage rows of signoff/pending), and the test fails if a case is met and still listed, or missed and not listed.

Three scratch attempts on attempt 8's netlist did not close the gap (first-stage gain at ff_hot, 3.1 V, from 55.1 dB):

| Attempt | Change | ff_hot, 3.1 V | sf_hot, 3.1 V | tt, 1.65 V |
|---|---|---|---|---|
| R2-1 | floating PMOS twice as wide, to match the floating pair's gm | 53.8 dB | 58.9 dB | 61.3 dB |
| R2-2 | floating pair 2 um long and twice as wide | 54.4 dB | 59.5 dB | 63.0 dB |
| R2-3 | cascodes 3 um long and twice as wide | 60.3 dB | 66.4 dB | no valid operating point |

A gain of 76 dB needs about six times the output resistance at p2b that 1.5 um to 3 um cascodes give at 85 C, so we keep the present sizing, whose whole gain holds the row with 11 dB in hand.

The sizing reads the tables' gate capacitance with its overlaps (gate-source and gate-drain, docs/gmid.md), so gm/(2 pi cgg) is not read high. The gate-bulk overlap is not in the tables.

## Predictions

`leasizer size` also predicts what the sized op-amp will do, from the tables alone, and writes it into design/sizes.toml as [predictions.tt_1v65] (tt, 3.3 V, 1.65 V in) and [predictions.ss_hot_3v1] (ss_hot, 3.3 V, 3.1 V in, the top input level of design review R2). The model first places every device. The diode stacks set vref, the cascode gates and the class-AB gate voltages. The current switch's share of the tail follows from the PMOS pair's common source, where the pair and the switch together carry the tail. The floating pair splits the summing branch so that both output devices carry one current, which gives the output current at rest. The top sources and the returned-current sources sit at the edge of saturation, so their currents are read at their own VSD. Each device's gm, gds and gmb are then read at its own VDS and VSB (docs/gmid.md). A device above 1.65 V of VDS or 2 V of VSB is read at that end of the tables.

The gain is gm_in times the resistance into the output gates times the output stage's gain. Each gate sees a cascode over its folding node, and the floating pair joins the two gates. Its PMOS and NMOS have different gm, so the two gates do not move alike (at tt the PMOS gate moves 2.7 dB more than the NMOS gate in ngspice), and the model solves the two gate nodes together. The GBW is gm_in over 2 pi times both Miller capacitors, with the corner's MIM section. The phase margin takes the output pole at gm_out over 2 pi times the 10 pF load. The white noise counts the drain noise of the input pairs, the top and bottom sources and the returned-current sources, referred to the input by gm_in. The 1/f corner is where their flicker noise, each device with its own frequency exponent, meets the white. The supply current adds every branch from vdd, the 10 uA reference included.

tests/predictions.rs runs ngspice on cells/opamp.spice at both conditions: an operating point for the supply current, an ac analysis with the loop closed at DC through 1 TH for the open-loop gain, GBW and phase margin, and .noise of the follower for the input-referred density. The white density is the density at 1 MHz, and the 1/f corner is the lowest frequency at which the density falls to sqrt(2) times that. Each prediction must lie within a factor of 1.5 of ngspice, or be listed as a miss:predictions:CASE row. From `cargo test --release --test predictions -- --nocapture` on 2026-12-23:

| Condition | Figure | Predicted | ngspice | Ratio |
|---|---|---|---|---|
| tt, 1.65 V | open-loop gain | 87870 V/V (98.9 dB) | 99242 V/V (99.9 dB) | 0.885 |
| tt, 1.65 V | GBW | 7.954 MHz | 7.953 MHz | 1.000 |
| tt, 1.65 V | phase margin | 69.1 deg | 78.0 deg | 0.885 |
| tt, 1.65 V | white noise | 18.3 nV/rtHz | 19.2 nV/rtHz | 0.954 |
| tt, 1.65 V | 1/f corner | 14.1 kHz | 13.1 kHz | 1.079 |
| tt, 1.65 V | supply current | 121.1 uA | 121.1 uA | 1.000 |
| ss_hot, 3.1 V | open-loop gain | 75750 V/V (97.6 dB) | 77440 V/V (97.8 dB) | 0.978 |
| ss_hot, 3.1 V | GBW | 6.456 MHz | 5.809 MHz | 1.112 |
| ss_hot, 3.1 V | phase margin | 71.0 deg | 77.7 deg | 0.914 |

Every prediction holds, so no miss is listed. The phase margin reads low, because the Miller capacitors go to the cascodes' sources and push the output pole up, which the single-pole estimate leaves out. At tt and 1.65 V it puts 40.9 uA in the output pair at rest against 40.1 uA in ngspice, but at ss_hot and 3.1 V 43.7 uA against 62 uA, because the output PMOS has only 0.2 V across it there.

The same test file checks the lookup between stored biases against ngspice, the factor of 1.5 in both directions (1.49 passes and 1.51 fails either way), the white density and corner of a spectrum with a known corner, and that a missing, doubled or unreadable figure or spectrum fails.

## Benches

benches/opamp_loop.sp holds one op-amp with a 10 pF load and a loop-gain probe at its output. The probe injects a voltage and then a current (Middlebrook's double injection), and the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2). The feedback network is switched with `alter` between four loops: the follower (Cf shorted), A1's charge-amplifier loop (Cx = 0.5 pF, Cf = 1 pF, 2 pF from inn to vss), and the reset loop at both settings. In the reset loops the switch cells are in the deck: reset_switch (S1) closed across C1 = 0.5 pF, Cx = 1.1 pF and the 2 pF stray, and C2 either parked on vpark through one feedback_switch (S3, the 0.5 pF setting) or joined across S1 through another (S2, the 1 pF setting). The switches' enables are VCVS copies of vdd whose gains are altered between 0 and 1. A deck parameter such as {vdd} reads as 0 inside .control, which is why the enables are not written as alter of a source's value. The bench prints a0_db and gbw_hz from the follower only, and pm_deg once for each loop. It first checks that the output sits within 5 mV of the input at the operating point, and measures no loop gain otherwise, so a wrong operating point fails the rows instead of passing them. The switches change the DC network and every ac solves its operating point afresh, so the check is repeated before each reset loop.

The DC point of every loop comes from a 1 TH inductor from fb to inn, a short at DC and over 6 TOhm from 1 Hz up. The plan's 1 TOhm resistor across Cf failed ngspice's Newton iteration at 52 of 141 corner and level points of attempt 6, and the transient fallback cannot settle a time constant of seconds, so it left the output at a rail. A 10 GOhm resistor converged at all 141 without the switches, but with S1's rhigh chain in the deck the fallback was needed at every corner and failed at fs_cold. The inductor has no such time constant. A first bench with the two loops on two op-amp instances also failed to converge where each loop converged on its own, which is why one instance serves all four.

Two more aids hold the operating point with the switch cells in the deck. A .nodeset starts inn, fb, out and probe at the input level, and rshunt = 1e10 puts 10 GOhm from every node to ground. The shunt is there for the thermal node of each rhigh segment, which the r3_cmc model ties only through its thermal resistance. Without it ngspice found no operating point at ff_cold 2.6 V, at the bench's first op, and at ff_cold 3.1 V for the reset loop at 1 pF. Rerunning the 137 decks of a spec run with and without the shunt moved a0_db by at most 0.13 dB and pm_deg by at most 0.15 degrees, and with it no deck needed the transient fallback (12 did without). Shunts of 1 GOhm and 30 GOhm also converged everywhere.

tests/loop_probe.rs checks the probe's arithmetic with the bench's own control block around a two-pole VCVS amplifier (80 dB, a pole at 1 kHz, 1 kOhm into 10 pF). The closed-form values are 8.77 MHz and 61.1 degrees for the follower, and the test holds a0_db within 1 %, gbw_hz within 1 % and each pm_deg within 1 degree of them. With the probe inserted the wrong way round, no crossover is found and nothing is printed. With a gain of 190 the DC check refuses the run, and with 210 it passes. The same deck has the bench's reset network with each switch a conductance set by its enable (S1 1 MOhm, S2 and S3 1 Ohm), and both reset loops are held within 1 degree of their closed forms. An input offset of 5.2 mV that appears only with S1 closed, or only with S2 joined, stops the bench before the loop it moves, and one of 4.8 mV does not.

benches/opamp_noise.sp prints the follower's input-referred noise density at 1 kHz and 1 MHz (vn_1k, vn_1m), which two stretch rows of our own hold to 100 nV/rtHz and 20 nV/rtHz at every corner.

benches/opamp_offset.sp sweeps the follower's input from 0.2 V to 3.1 V in 50 mV steps and prints the offset v(out) - v(inp) at 1.65 V (vos), at 0.2 V (vos_low) and at 3.1 V (vos_high). It also prints vos_step, the largest of the three differences between those levels, and vos_range, the highest minus the lowest offset over the whole sweep. The small steps serve convergence. Solved on its own at tt, the 3.1 V point failed both gmin steppings in ngspice and needed source stepping. In 50 mV steps every point after the first starts from its neighbour, and in the sign-off run below only the first point of each run needed gmin stepping. At tt the sweep at reltol = 1e-4 agrees with one at 1e-6 within 1 uV. A failed point ends a DC sweep, so each figure is printed only when its level was reached, and vos_step and vos_range only when all 59 points were. A missing level therefore fails its row instead of reading as zero. In scratch decks, a sweep cut at 2.0 V printed only vos_low and vos, a sweep that failed at its first point printed nothing, and ngspice kept the points before a failed one. tests/offset_bench.rs runs the bench's control block around a behavioural follower whose offset is set at each level. It finds a 3 mV step when the largest step lies between 1.65 V and 3.1 V, between 0.2 V and 1.65 V, or between the two ends, and prints neither vos_high nor vos_step when the follower cannot be solved above 3.0 V. It also runs opamp_psrr's control block: 1 mV and 10 mV of the supply's ac at the output read 60 dB and 40 dB, and an output 5.2 mV off its input is not measured while 4.8 mV is.

The offset is judged by three rows, all stretch rows that gate nothing:

| Row | Figure | Runs | Bar |
|---|---|---|---|
| offset_3sigma (locked) | vos | 40 fixed-seed mismatch samples at tt | 3 sigma about the mean within 3 mV |
| offset_systematic (own) | vos | tt, no mismatch | within 1 mV either way |
| offset_step (own) | vos_step | the same 40 samples | at most 2 mV in every sample |

The systematic bar is a third of the 3 mV, so that mismatch keeps the rest. The step bar comes from the INL limit of 2.9 mV (0.1 % of 2.9 V). Where the offset steps from one input pair's value to the other's, the end-point line is off by the step times the share of the range on the far side of the hand-over. The second review's case 1 places the hand-over at 2.3 V, 0.72 of the way up, where a 5 mV step left 3.62 mV. We give the offset step half of the INL limit, because the channel's own nonlinearity needs the rest, and 1.45 mV / 0.72 allows a 2 mV step.

benches/opamp_psrr.sp drives vdd with 1 V ac and prints psrr_db = -20 log10 |v(out)| at 1 kHz, so a good rejection is a large positive number. The input is held at vcm with no ac. The deck sets vcm = 1.65 V for the locked row psrr, which has no levels, and our own stretch row psrr_levels runs it at 0.2 V and 3.1 V, where only one input pair conducts. Both rows ask for 60 dB at every corner. The bench first checks that the output sits within 5 mV of its input at the operating point, because an output stuck at a rail would show a large rejection. A .nodeset starts the output at vcm, since from ngspice's own start the operating point at ss_cold and 1.65 V needed the transient fallback. The 10 uA reference is an ideal source from vdd in this bench, so the reference's own supply dependence is left to the channel.

## Results

From `signoff run signoff/channel.toml --only spec -v` on 2026-12-23, with the reset loops and the switch cells of issue 8 in opamp_loop, on the schematic (the layout is not drawn yet):

| Row | Limit | Worst | Where |
|---|---|---|---|
| open_loop_gain | >= 70 dB | 81.31 dB | ff_hot, 0.2 V |
| open_loop_gain_supply | >= 70 dB | 81.26 dB | ff_hot, 0.2 V, 3.135 V |
| gbw | >= 5 MHz | 5.606 MHz | ss_hot, 0.2 V |
| gbw_supply | >= 5 MHz | 5.605 MHz | ss_hot, 0.2 V, 3.135 V |
| phase_margin | >= 55 deg | 68.15 deg | ff_hot, 0.2 V (reset loop, 0.5 pF) |
| phase_margin_supply | >= 55 deg | 68.13 deg | ff_hot, 0.2 V, 3.135 V (reset loop, 0.5 pF) |
| gbw_sweep (ff_cold, ss_hot, 0.2 V to 3.1 V) | >= 5 MHz | 5.580 MHz | ss_hot, 1.4 V |
| phase_margin_sweep (ff_cold, ss_hot, 0.2 V to 3.1 V) | >= 55 deg | 65.91 deg | ff_cold, 1.8 V (follower) |
| noise_1k (stretch) | <= 100 nV/rtHz | 123.8 nV/rtHz, 7 of 27 points over | ss_hot, 3.1 V |
| noise_1m (stretch) | <= 20 nV/rtHz | 25.1 nV/rtHz, 12 of 27 points over | ss_hot, 0.2 V |

The least margin of each loop over all 137 runs of that spec run, read from their logs:

| Loop | Least margin | Where | Most |
|---|---|---|---|
| follower | 65.91 deg | ff_cold, 1.8 V | 82.60 deg |
| charge amplifier | 84.50 deg | ff_cold, 1.8 V | 88.24 deg |
| reset, 0.5 pF | 68.13 deg | ff_hot, 0.2 V, 3.135 V | 79.50 deg |
| reset, 1 pF | 81.26 deg | ff_hot, 2.935 V, 3.135 V | 85.75 deg |

The charge-amplifier loop keeps 84 to 88 degrees everywhere, because its feedback factor is 0.29. The reset loop at 0.5 pF is weakest where S1 is least, at ff_hot and 0.2 V (docs/switches.md). opamp_loop took 351 s of CPU over its 137 runs (2.6 s each) with the four loops, measured by rerunning that spec run's decks with `/usr/bin/time`, against 218 s before the reset loops joined it.

The noise aims are met at tt and 1.65 V (78 nV/rtHz at 1 kHz, 19.2 nV/rtHz at 1 MHz) but not at the NMOS end or at ss_hot. A quieter second sizing for A1 is left to the noise step, which will show whether the channel needs it.

The offset and supply-rejection rows come from `signoff run signoff/channel.toml --only spec -v` on 2026-12-23 at commit 9d1bbf9, on the schematic. All five are stretch rows and gate nothing.

| Row | Bar | Figure | Where | State |
|---|---|---|---|---|
| offset_3sigma | 3 sigma about the mean within 3 mV | -2.37 mV to +2.01 mV (mean -0.18 mV, sigma 0.73 mV) | tt, 40 samples | met |
| offset_systematic (own) | within 1 mV either way | -0.193 mV | tt, no mismatch | met |
| offset_step (own) | <= 2 mV in every sample | 2.42 mV, 1 of 40 samples over | tt, sample 38 | missed |
| psrr | >= 60 dB | 80.73 dB | ss_hot, 1.65 V | met |
| psrr_levels (own) | >= 60 dB | 80.09 dB | ss_hot, 0.2 V | met |

Signoff's table gives +2.01 mV as the worst of offset_3sigma, the upper end of mean plus or minus 3 sigma, and -2.37 mV as its least. The lower end is the larger offset, and both are inside 3 mV.

The offset step misses our own 2 mV aim in one sample. Sample 38 reads +0.39 mV at 0.2 V, +0.03 mV at 1.65 V and -2.03 mV at 3.1 V, so its step lies between the two input pairs. The next largest steps are 1.97 mV (sample 6) and 1.93 mV (sample 39), and the mean step is 0.80 mV. Over the 40 samples sigma is 0.78 mV at 0.2 V, where only the PMOS pair conducts, and 1.12 mV at 3.1 V, where only the NMOS pair does. The NMOS pair (60 um by 2 um) has less than half the PMOS pair's area (150 um by 2 um), and it sets the step. vos_range, the offset's full range over the 50 mV sweep, exceeds vos_step by at most 63 uV in any sample, so the three levels catch the offset's level dependence at tt. We have not resized the op-amp for this aim. The INL row itself, with each sample's offset added to the channel_inl points, waits for the channel.

PSRR at 1 kHz over every corner and level of the same run (psrr at 1.65 V, psrr_levels at 0.2 V and 3.1 V):

| Corner | 0.2 V | 1.65 V | 3.1 V |
|---|---|---|---|
| tt | 82.06 dB | 83.15 dB | 84.13 dB |
| ss_hot | 80.09 dB | 80.73 dB | 82.10 dB |
| ss_cold | 82.67 dB | 82.82 dB | 84.30 dB |
| ff_hot | 80.52 dB | 84.90 dB | 81.13 dB |
| ff_cold | 84.31 dB | 86.22 dB | 86.14 dB |
| sf_hot | 80.85 dB | 82.14 dB | 81.91 dB |
| sf_cold | 83.65 dB | 83.83 dB | 85.20 dB |
| fs_hot | 80.53 dB | 83.50 dB | 82.87 dB |
| fs_cold | 83.48 dB | 84.44 dB | 85.42 dB |

The rejection follows the loop gain. A scratch run of the bench at tt and 1.65 V gave 96.3 dB at 10 Hz, 83.2 dB at 1 kHz, 63.4 dB at 10 kHz and 23.4 dB at 1 MHz, so it falls by 20 dB a decade from a few hundred hertz on.

Rerunning that run's decks with `/usr/bin/time` gave the CPU time (user and system) of each bench over all its runs:

| Bench | Runs | CPU time | Each |
|---|---|---|---|
| opamp_offset | 41 (tt, and 40 samples at tt) | 17.0 s | 0.41 s |
| opamp_psrr | 27 (9 corners, 3 levels) | 12.3 s | 0.46 s |

Supply current of one op-amp, with its 10 uA reference, from scratch runs of the follower on cells/opamp.spice (attempt 9):

| Corner | 0.2 V | 1.65 V | 3.1 V |
|---|---|---|---|
| tt | 110 uA | 121 uA | 173 uA |
| ff_cold | 111 uA | 126 uA | 180 uA |

Above the hand-over the returned switch current and a larger output current (up to 74 uA) add about 50 uA. Two op-amps at 180 uA leave 40 uA of the channel's 400 uA for the reference and the switch drivers, which is tight, so the channel step must measure it.

## Sizing attempts

Attempts 1 to 8 were scratch runs of a hand netlist of this topology with the same loop bench, over the 9 corners at 3.3 V (0.2 V, 1.65 V, 3.1 V) and at 3.135 V and 3.465 V (0.2 V, 1.65 V, 2.935 V), and from attempt 3 on the 0.1 V sweep at ff_cold and ss_hot. Attempt 9 is the netlist that leasizer writes from the tables. The supply current is of one op-amp with its 10 uA reference.

| Attempt | Change | Worst A0 | Worst GBW | Worst PM (follower) | Noise at 1 kHz, tt 1.65 V | Largest supply current |
|---|---|---|---|---|---|---|
| 1 | first hand sizing, tt only | 84 dB | 4.65 MHz | 56 deg | not run | 146 uA |
| 2 | switch current returned to the folding nodes, Miller 33 um | 67.2 dB (ff_hot, 3.1 V) | 5.77 MHz | 69.7 deg | not run | 190 uA |
| 3 | cascodes 1.5 um, input pairs 2 um | 79.7 dB | 5.79 MHz | 81.4 deg | not run | 176 uA |
| 4 | returned current 1:4, output 5x | 78.5 dB | 5.77 MHz | 77.7 deg | not run | 150 uA |
| 5 | returned current 1:2 (17 of 81 points needed ngspice's transient fallback at 1:4) | 75.3 dB | 5.47 MHz | 78.8 deg | 186 nV/rtHz | about 167 uA |
| 6 | folding sources and bias 6 um, PMOS pair 150 um / 2 um | 80.2 dB | 5.14 MHz | 60.4 deg | 70 nV/rtHz | 163 uA |
| 7 | output 6x, NMOS pair 60 um | 81.4 dB | 5.55 MHz | 58.8 deg | 69 nV/rtHz | 170 uA |
| 8 | bias and folding sources 5 um, inside the tables | 81.3 dB | 5.69 MHz | 63.4 deg | 70 nV/rtHz | 170 uA |
| 9 | sized by leasizer from the tables, fingers of at most 10 um | 81.3 dB | 5.58 MHz | 65.9 deg | 78 nV/rtHz | 180 uA |
