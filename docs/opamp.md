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

The NMOS pair draws its current out of the top folding nodes, so the summing branches would carry 10 uA less whenever it conducts. The floating class-AB control sets the output current through its translinear loop from the branch current, and without a remedy the output quiescent current moved from 4 uA to 55 uA over the input range (attempt 1). The top sources (pa, pb) therefore carry 20 uA each, the branch current plus half the NMOS tail, and the NMOS tail is drawn from the top nodes at every input level. What the NMOS pair does not draw, complement sinks draw. A PMOS source (pcm) puts 5 uA into the node cm, a copy of the switch mirror (ncm, a quarter of nsd) takes a quarter of the switched current out of it, and the NMOS diode ncd carries what is left. Its two mirrors (nda, ndb, twice ncd) sink that from the top nodes, 10 uA less half the NMOS pair's current from each. The two draws add to 10 uA per side whatever the split, so the branches keep their current, and the supply current stays nearly constant, because the NMOS tail's current is spent at every level (attempt 10).

An earlier version returned the switched current into the top nodes through a PMOS mirror (pcd, pxa, pxb) instead. That returned the right current only while the mirror had headroom. At tt and 3.1 V the returned sources sat at 0.31 V of VSD and gave 8.45 uA against the 10.32 uA that each NMOS input device drew, the output pair's rest current rose from 32 uA at 0.2 V to 67 uA at 3.1 V, and the supply current rose by the returned current as well, from 110 uA to 173 uA.

A small current (pidle, 0.5 uA from the bias) always flows into the switch mirror's diode nsd, so the NMOS pair's tail (ns) and the mirror's gate node (sw) are held by devices at every input level. Without it both were held by leakage alone below the hand-over, and ngspice then found no true operating point there (see "Operating point" below). At 0.2 V, where the NMOS pair cannot conduct, the tail device nst goes into triode and holds ns near ground. The idle current is mirrored into the NMOS pair and into the complement's copy alike, so it changes the branch current by only a quarter of a microampere where the NMOS pair is off.

The summing stage has quiet current sources: the top PMOS sources (pa, pb) and the bottom NMOS mirror (na, nb) are 5 um long at a gm/ID near 5, because their flicker noise reached 68 % of the 1 kHz noise when they were 2 um long (attempt 5). The floating current source (fpa, fna) on the mirror side keeps both branches equal. The class-AB control (fpb, fnb) has its gates at two stacks of diodes (dp1 and dp2 from vdd, dn1 and dn2 from vss), each a replica of an output device six times narrower and of a floating device, so about 6 x 5 uA flows in the output pair at rest.

Miller capacitors cmp and cmn (cap_cmim, 33.32 um square, 1.67 pF each) run from the output to p1b and n1b, the sources of the output-side cascodes. Their bottom plates (Metal5) are on the output, the low-impedance side.

## Cascode bias decoupling

The cascode gate nodes bpc and bnc are each set by one diode carrying 2.5 uA (bpcd fed by bm2, bncd fed by bm3), so each sits at about 100 kOhm with only the cascode gates on it. Undecoupled, the thermal noise of those four devices lands on the cascode gates. Because the Miller capacitors hold the cascode sources to the output at high frequency, a cascode gate then acts as a common-source input into the output gates, outside the main loop. In a scratch study of attempt 10 near 40 MHz, a volt on bnc gave 1.2 V at the output, and the floating gates also put a notch near 35 MHz and a lightly damped hump near 48 MHz into the loop, which raised the follower's output noise most between 10 MHz and 100 MHz.

We therefore decouple both nodes to their own supply with a cap_cmim each: cbpc from bpc to vdd and cbnc from bnc to vss, with the bottom plate (the second terminal) on the supply. The target is 1 pF each, given in the [opamp.decoupling] table of design/channel.toml. `leasizer size` turns it into a square side from the kit's area and edge terms exactly as it sizes the unit capacitor, 25.77 um (1.0003 pF at tt), and writes it into design/sizes.toml as decoupling_side_um. tests/sizing.rs holds the side to the hand figure of 25.7666 um within 0.1 % and refuses a missing, garbled or unknown target, and a capacitance that is no capacitance or whose square breaks MIM.g.

The follower's output noise at 2.5 V in, before and after, comes from scratch .noise decks on 2026-12-23 (the committed cells/opamp.spice of attempt 10 and the new one, the input on an ideal source, inn on out, 10 pF on out, 10 uA into ibias, reltol 1e-4, `noise v(out) vin dec 50 1 100meg`). The figures are the square root of the integrated squared density, and ngspice's own onoise_total agrees within 1 uV. Every run kept v(out) within 1 mV of its input and needed no transient fallback.

| Corner | 10 MHz to 100 MHz, before | 10 MHz to 100 MHz, after | 1 Hz to 100 MHz, before | 1 Hz to 100 MHz, after | Peak density, before | Peak density, after |
|---|---|---|---|---|---|---|
| tt | 347.5 uV | 158.7 uV | 356.4 uV | 168.5 uV | 77.7 nV/rtHz at 47.9 MHz | 28.8 nV/rtHz at 50.1 MHz |
| ff_hot | 338.4 uV | 161.9 uV | 350.1 uV | 175.1 uV | 80.2 nV/rtHz at 43.7 MHz | 28.3 nV/rtHz at 45.7 MHz |
| ss_hot | 372.4 uV | 170.1 uV | 384.9 uV | 181.9 uV | 92.3 nV/rtHz at 41.7 MHz | 34.2 nV/rtHz at 45.7 MHz |

The decoupling costs a little GBW and loop margin. In the whole `signoff run signoff/channel.toml -v` of 2026-12-23 every binding row still holds. The rows that moved are below, against the same command's run of 2026-12-23 on attempt 10. Every other op-amp row (open_loop_gain, open_loop_gain_supply, supply_current_flatness, noise_1k, offset_3sigma, offset_systematic, offset_step, psrr, psrr_levels) kept its worst figure within the last printed digit.

| Row | Limit | Attempt 10 | With decoupling | Where |
|---|---|---|---|---|
| gbw | >= 5 MHz | 5.671 MHz | 5.607 MHz | ss_hot, 0.2 V |
| gbw_supply | >= 5 MHz | 5.668 MHz | 5.603 MHz | ss_hot, 0.2 V, 3.135 V |
| gbw_sweep | >= 5 MHz | 5.671 MHz | 5.607 MHz | ss_hot, 0.2 V |
| phase_margin | >= 55 deg | 68.12 deg | 65.49 deg | ff_hot, 1.65 V (follower) |
| phase_margin_supply | >= 55 deg | 68.07 deg | 65.47 deg | ff_hot, 1.65 V, 3.135 V (follower) |
| phase_margin_sweep | >= 55 deg | 64.82 deg | 63.75 deg | ff_cold, 1.8 V (follower) |
| noise_1m (stretch) | <= 20 nV/rtHz | 28.8 nV/rtHz | 28.3 nV/rtHz | ss_hot, 0.2 V |

The follower's margin at ff_hot and 1.65 V fell by 2.6 degrees, and its GBW at ss_hot and 0.2 V by 1.1 %, both well inside their rows. The channel rows moved by little (docs/channel.md). The scratch study that found the cause also showed that shorter NMOS cascodes take off a further quarter of the band noise. That is left for a later step, because it takes headroom from the bottom mirror.

Adding the two MIM capacitors made ngspice's operating point in tests/predictions.rs fail at tt and 1.65 V, through gmin and source stepping, although they carry no DC current. With ideal capacitors in their place the solve converged, and with 55 mOhm in series, as in the kit's cap_cmim, it failed again (scratch decks on 2026-12-23). The transient fallback then saw the 1 TH of the DC loop as open and left the output at the rail. That deck now starts the output at the input level with a .nodeset, as opamp_loop and opamp_psrr already do. With the even finger counts of the matched groups (docs/layout.md) the solve at tt and 1.65 V failed again, and the fallback's point read 2.6 mV/rtHz of white noise. The deck now also puts 10 GOhm from every node to ground, as opamp_loop does, and both conditions converge directly (2026-12-24).

## Sizing

Every device is either sized on its own or scaled from another device of the same length by the ratio of their currents, so that mirrors keep their ratios exactly. A device sized on its own gets W = I / (ID/W) from the tt table at its target gm/ID, with VDS = 0.8 V and VSB = 0 V, split into fingers of at most 10 um, the widest that the kit's models hold, and into an even count for a device of a matched group, which its common-centroid row needs (docs/layout.md). The two Miller capacitors share C = gm / (2 pi GBW) with the lower of the two input pairs' gm at ss_hot, the slowest corner, and a GBW target of 6 MHz, 20 % over the row.

| Sizing point | Where | Target |
|---|---|---|
| GBW, lowest input gm | ss_hot, one pair conducting | 6 MHz for the Miller capacitors |
| phase margin, highest gm | ff_cold, both pairs conducting (about 1.8 V) | 55 degrees, held with an output pair of 30 uA each at rest |
| gain at the top input level | ff_hot, sf_hot at 3.1 V (3.3 V) and 2.935 V (3.135 V) | 2 um input pairs, 1.5 um cascodes and 5 um folding sources |

Design review R2 asks the first stage alone for 76 dB, so that the loop gain holds at the top input level of the hot corners. This sizing does not reach it. tests/first_stage.rs measures the gain from the inputs to the gate of the output PMOS (p2b) with the loop closed at DC through 1 TH. With the complement sinks of attempt 10 (`cargo test --release --locked --test first_stage -- --nocapture`, 2026-12-23) it gave 63.4 dB at ff_hot and 68.2 dB at sf_hot (3.1 V, 3.3 V), and 62.6 dB and 67.5 dB at 2.935 V and 3.135 V, against 55.4 dB, 60.3 dB, 54.8 dB and 59.8 dB before. The top nodes are no longer loaded by the returned sources, which sat in triode there. The whole open-loop gain at these points is 91.3 dB to 96.9 dB, so open_loop_gain holds with over 20 dB in hand. The four cases stay listed misses (miss:first_stage rows of signoff/pending), and the test fails if a case is met and still listed, or missed and not listed.

Three scratch attempts on attempt 8's netlist did not close the gap (first-stage gain at ff_hot, 3.1 V, from 55.1 dB):

| Attempt | Change | ff_hot, 3.1 V | sf_hot, 3.1 V | tt, 1.65 V |
|---|---|---|---|---|
| R2-1 | floating PMOS twice as wide, to match the floating pair's gm | 53.8 dB | 58.9 dB | 61.3 dB |
| R2-2 | floating pair 2 um long and twice as wide | 54.4 dB | 59.5 dB | 63.0 dB |
| R2-3 | cascodes 3 um long and twice as wide | 60.3 dB | 66.4 dB | no valid operating point |

A gain of 76 dB needs about six times the output resistance at p2b that 1.5 um to 3 um cascodes give at 85 C, so we keep the present sizing, whose whole gain holds the row with 11 dB in hand.

The sizing reads the tables' gate capacitance with its overlaps (gate-source and gate-drain, docs/gmid.md), so gm/(2 pi cgg) is not read high. The gate-bulk overlap is not in the tables.

## Predictions

`leasizer size` also predicts what the sized op-amp will do, from the tables alone, and writes it into design/sizes.toml as [predictions.tt_1v65] (tt, 3.3 V, 1.65 V in) and [predictions.ss_hot_3v1] (ss_hot, 3.3 V, 3.1 V in, the top input level of design review R2). The model first places every device. The diode stacks set vref, the cascode gates and the class-AB gate voltages. The current switch's share of the tail follows from the PMOS pair's common source, where the pair and the switch together carry the tail. The floating pair splits the summing branch so that both output devices carry one current, which gives the output current at rest. The top sources sit at the edge of saturation, so their currents are read at their own VSD. The complement sinks carry what the switch mirror's copy leaves of pcm's 5 uA, scaled by their ratio to ncd, and the NMOS pair carries the switched current with the idle current. Each device's gm, gds and gmb are then read at its own VDS and VSB (docs/gmid.md). A device above 1.65 V of VDS or 2 V of VSB is read at that end of the tables.

The gain is gm_in times the resistance into the output gates times the output stage's gain. Each gate sees a cascode over its folding node, and the floating pair joins the two gates. Its PMOS and NMOS have different gm, so the two gates do not move alike (at tt the PMOS gate moves 2.7 dB more than the NMOS gate in ngspice), and the model solves the two gate nodes together. The GBW is gm_in over 2 pi times both Miller capacitors, with the corner's MIM section. The phase margin takes the output pole at gm_out over 2 pi times the 10 pF load. The white noise counts the drain noise of the input pairs, the top and bottom sources and the complement sinks, referred to the input by gm_in. The 1/f corner is where their flicker noise, each device with its own frequency exponent, meets the white. The supply current adds every branch from vdd, the 10 uA reference included.

tests/predictions.rs runs ngspice on cells/opamp.spice at both conditions: an operating point for the supply current, an ac analysis with the loop closed at DC through 1 TH for the open-loop gain, GBW and phase margin, and .noise of the follower for the input-referred density. The white density is the density at 1 MHz, and the 1/f corner is the lowest frequency at which the density falls to sqrt(2) times that. Each prediction must lie within a factor of 1.5 of ngspice, or be listed as a miss:predictions:CASE row. From `cargo test --release --locked --test predictions -- --nocapture` on 2026-12-23, with the cascode bias decoupled (attempt 11), and the ngspice figures of attempt 10 from the same test:

| Condition | Figure | Predicted | ngspice | Ratio | ngspice, attempt 10 |
|---|---|---|---|---|---|
| tt, 1.65 V | open-loop gain | 93162 V/V (99.4 dB) | 117320 V/V (101.4 dB) | 0.794 | 117320 V/V |
| tt, 1.65 V | GBW | 8.244 MHz | 8.274 MHz | 0.996 | 8.414 MHz |
| tt, 1.65 V | phase margin | 68.8 deg | 75.9 deg | 0.906 | 77.1 deg |
| tt, 1.65 V | white noise | 20.0 nV/rtHz | 20.7 nV/rtHz | 0.965 | 20.9 nV/rtHz |
| tt, 1.65 V | 1/f corner | 17.8 kHz | 17.3 kHz | 1.031 | 16.8 kHz |
| tt, 1.65 V | supply current | 144.7 uA | 147.6 uA | 0.981 | 147.6 uA |
| ss_hot, 3.1 V | open-loop gain | 153950 V/V (103.7 dB) | 173360 V/V (104.8 dB) | 0.888 | 173340 V/V |
| ss_hot, 3.1 V | GBW | 6.567 MHz | 6.513 MHz | 1.008 | 6.297 MHz |
| ss_hot, 3.1 V | phase margin | 69.0 deg | 74.7 deg | 0.924 | 77.5 deg |

Every prediction holds, so no miss is listed. The phase margin reads low, because the Miller capacitors go to the cascodes' sources and push the output pole up, which the single-pole estimate leaves out. The output pair's rest current is read from the tables at VSD = 1.65 V at most, so the model misses the rise at 3.1 V, where the output PMOS has only 0.2 V across it (see "Supply current" below). Before attempt 10 the same test gave 87870 V/V, 7.954 MHz, 69.1 degrees, 18.3 nV/rtHz, 14.1 kHz and 121.1 uA at tt, against 99242 V/V, 7.953 MHz, 78.0 degrees, 19.2 nV/rtHz, 13.1 kHz and 121.1 uA in ngspice.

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

## Operating point

Every node of the op-amp has a DC path through devices at every input level and corner. tests/opamp_dc.rs holds that by solving the follower's operating point at ss_cold and tt, with the input at 0.2 V and 1.0 V, twelve times each: at reltol 1e-4, 1e-5 and 1e-6, with and without a 10 GOhm shunt from every node (rshunt), and from .nodeset values of 0.05 V and 0.7 V for ns. Over the twelve runs v(ns) must stay within 10 mV and the offset within 10 uV. A case that misses must be listed as miss:opamp_dc:CASE in signoff/pending. From `cargo test --release --locked --test opamp_dc -- --nocapture` on 2026-12-23, with the netlist of attempt 9 (before the repair) and of attempt 10:

| Case | Attempt 9: v(ns) | Attempt 9: offset spread | Attempt 10: v(ns) | Attempt 10: offset spread |
|---|---|---|---|---|
| ss_cold, 0.2 V | 0.002 V to 0.551 V | 2.8 uV | 0.000 V | 2.5 uV |
| ss_cold, 1.0 V | 0.496 V to 0.705 V | 19.5 uV | 0.309 V | 2.3 uV |
| tt, 0.2 V | 0.085 V to 0.215 V | 2.9 uV | 0.000 V | 2.9 uV |
| tt, 1.0 V | 0.622 V to 0.799 V | 3.1 uV | 0.403 V | 2.7 uV |
| ss_cold, 1.65 V | 0.919 V | 2.4 uV | 0.825 V | 20.1 uV, missed |

The offset spread of about 2.5 uV left in the other cases is the shunt's own effect. The planted fault idle_tail_floating (tests/faults/idle_tail_floating.patch) moves pidle's drain onto vdd, so that the idle current is gone, and the test then fails in the first four cases again (v(ns) spread 0.13 V to 0.55 V). signoff plants it in every CI run.

The fifth case was added beside the four that the floating tail failed, and attempt 10 misses it. At ss_cold and 1.65 V ngspice reaches the point without the shunt only through its transient fallback, and at reltol 1e-4 that point's offset lies 20 uV from the one that the shunt runs find directly. v(ns) agrees within 0.1 mV, so the point is one and defined, but ngspice's first Newton solve does not reach it. It stays listed (miss:opamp_dc:ss_cold_1v65). The 20 uA top sources make the first solve harder. In a scratch survey of the follower's first operating point over the nine corners, at 0.2 V, 1.0 V, 1.65 V, 2.5 V and 3.1 V and at reltol 1e-4 and 1e-5 (90 decks), attempt 10 needed the fallback in 13 decks, attempt 9 in 7, and a variant with the idle current alone (10 uA top sources, no complement) in none. Over opamp_psrr's decks at seven corners and five levels (35 decks), every variant with 20 uA top sources needed it in 3 to 7 decks, whether the sinks were the complement, fixed 10 uA sinks or left out, while the complement with 10 uA top sources and its sinks drained to vdd needed it in none. A .nodeset of out alone, or of the top folding nodes, let ngspice find the ss_cold case directly. signoff notes the fallback in opamp_psrr, opamp_noise and channel_inl, where the point is the start of an ac analysis or of a transient. channel_inl needed it with attempt 9 too.

## Supply current

The output pair's rest current has no terminal of its own, so the whole supply current stands for it. benches/opamp_idd.sp sweeps the follower from 0.2 V to 3.1 V in 50 mV steps and reads the current out of the vdd source, with the 10 uA reference. It prints the current at 0.2 V, 1.65 V and 3.1 V and at the sweep's extremes, and idd_spread_pct, the largest departure from the value at 1.65 V either way. Our own row supply_current_flatness holds that within 15 % at every corner and at 3.135 V, 3.3 V and 3.465 V. tests/offset_bench.rs runs the bench's control block around a behavioural follower whose supply current is set at each level: 15.2 % more above 3.0 V reads 15.2 %, 14.8 % less below 0.5 V reads 14.8 %, a larger departure at either end is found in both orders, and a sweep that stops short prints nothing.

From `signoff run signoff/channel.toml -v` on 2026-12-23, the current in uA at 0.2 V, 1.65 V and 3.1 V:

| Corner | 3.135 V | 3.3 V | 3.465 V | Worst spread |
|---|---|---|---|---|
| tt | 136.8, 146.3, 145.1 | 137.9, 147.6, 159.1 | 139.0, 149.0, 161.0 | 8.0 % |
| ss_hot | 135.9, 144.4, 140.2 | 136.8, 145.5, 154.3 | 137.8, 146.7, 156.0 | 6.4 % |
| ss_cold | 134.6, 145.8, 141.6 | 135.9, 147.4, 159.0 | 137.1, 149.0, 161.3 | 8.3 % |
| ff_hot | 138.5, 146.0, 145.4 | 139.4, 147.1, 160.0 | 140.5, 148.2, 161.8 | 9.2 % |
| ff_cold | 138.0, 147.9, 152.1 | 139.2, 149.4, 166.5 | 140.6, 151.0, 168.6 | 11.6 % |
| sf_hot | 136.9, 145.3, 142.1 | 137.9, 146.4, 156.2 | 138.9, 147.5, 157.9 | 7.0 % |
| sf_cold | 136.0, 147.6, 148.0 | 137.2, 149.1, 161.6 | 138.5, 150.7, 163.7 | 8.6 % |
| fs_hot | 137.4, 145.1, 143.2 | 138.3, 146.1, 157.8 | 139.3, 147.3, 159.6 | 8.4 % |
| fs_cold | 136.5, 147.8, 149.7 | 137.8, 149.3, 163.8 | 139.1, 151.0, 165.9 | 9.9 % |

The row holds everywhere, at worst 11.6 % at ff_cold and 3.465 V. What is left of the rise is the output pair's own. In scratch sweeps with the output PMOS's current printed, its rest current went from 34.1 uA at 0.2 V to 43.9 uA at 1.65 V and 55.4 uA at 3.1 V at tt, 3.3 V, and from 36.4 uA to 46.9 uA and 64.4 uA at ff_cold, 3.465 V, because the output devices are short and each has little voltage across it at its own end of the range. Before the repair the same sweeps gave 32.1 uA, 40.1 uA and 67.3 uA at tt, and 33.7 uA, 43.2 uA and 75.9 uA at ff_cold, and the supply current 110.2 uA, 121.1 uA and 172.6 uA at tt (a spread of 42.5 %) and 112.1 uA, 127.0 uA and 182.3 uA at ff_cold, 3.465 V (43.5 %). The op-amp now draws 135 uA to 169 uA, more than before at the low levels, because the NMOS tail's 20 uA is spent at every level. opamp_idd took 12.0 s of CPU over its 27 runs, rerun from the spec run's decks with `/usr/bin/time`.

## Falling step

A falling full-scale step of the follower (3.1 V to 0.2 V with a 100 ns edge, 10 pF) draws a burst of supply current while the output slews. Scratch transients, with the charge counted as the supply current less its settled value after the step, over the 10 us after the edge:

| Corner | Attempt 9: peak, time over 200 uA, charge | Attempt 10: peak, time over 200 uA, charge |
|---|---|---|
| tt, 3.3 V | 433 uA, 445 ns, 117 pC | 514 uA, 455 ns, 137 pC |
| ff_cold, 3.465 V | 439 uA, 394 ns, 108 pC | 502 uA, 409 ns, 122 pC |
| ss_hot, 3.135 V | 419 uA, 494 ns, 123 pC | 515 uA, 503 ns, 148 pC |

The repair does not remove it, and the peak is higher. The cause is in the summing stage, not in the DC design. While the output slews, the whole 20 uA tail flows in one input device, and the summing branch of the output side, which carries 10 uA at rest, is starved. In the transient at tt the output-side cascodes (pcb, ncb) fall to under 0.3 uA, the floating class-AB pair carries nothing, and the two output gates are no longer tied to each other. Both move towards conduction (p2b from 2.63 V to 2.44 V, n2b from 0.65 V to 0.92 V), and the output PMOS carries up to 408 uA while the output NMOS sinks up to 489 uA. Attempt 10 starves its branch in the same way, and its 20 uA top sources drive the gate a little further. A cure needs branches that keep current while the input stage is driven to one side, for example a minimum-current selector in the output stage, or summing branches that carry the whole tail. Both cost current or a larger change, and no row covers the burst, so it is recorded here.

## Results

From `signoff run signoff/channel.toml -v` on 2026-12-23, with the cascode bias decoupled (attempt 11), on the schematic (the layout is not drawn yet). The column of attempt 10 is the same command's run of 2026-12-23 before the decoupling, and the column before the repair is attempt 9's.

| Row | Limit | Worst | Where | Attempt 10 | Before the repair |
|---|---|---|---|---|---|
| open_loop_gain | >= 70 dB | 78.90 dB | ff_hot, 0.2 V | 78.90 dB | 81.31 dB |
| open_loop_gain_supply | >= 70 dB | 78.86 dB | ff_hot, 0.2 V, 3.135 V | 78.87 dB | 81.26 dB |
| gbw | >= 5 MHz | 5.607 MHz | ss_hot, 0.2 V | 5.671 MHz | 5.606 MHz |
| gbw_supply | >= 5 MHz | 5.603 MHz | ss_hot, 0.2 V, 3.135 V | 5.668 MHz | 5.605 MHz |
| phase_margin | >= 55 deg | 65.49 deg | ff_hot, 1.65 V (follower) | 68.12 deg | 68.15 deg |
| phase_margin_supply | >= 55 deg | 65.47 deg | ff_hot, 1.65 V, 3.135 V (follower) | 68.07 deg | 68.13 deg |
| gbw_sweep (ff_cold, ss_hot, 0.2 V to 3.1 V) | >= 5 MHz | 5.607 MHz | ss_hot, 0.2 V | 5.671 MHz | 5.580 MHz |
| phase_margin_sweep (ff_cold, ss_hot, 0.2 V to 3.1 V) | >= 55 deg | 63.75 deg | ff_cold, 1.8 V (follower) | 64.82 deg | 65.91 deg |
| supply_current_flatness (own) | <= 15 % | 11.6 % | ff_cold, 3.465 V | 11.6 % | not run (43.5 % in a scratch sweep) |
| noise_1k (stretch) | <= 100 nV/rtHz | 133.5 nV/rtHz, 12 of 27 points over | ss_hot, 0.2 V | 133.5 nV/rtHz, 12 over | 123.8 nV/rtHz, 7 over |
| noise_1m (stretch) | <= 20 nV/rtHz | 28.3 nV/rtHz, 14 of 27 points over | ss_hot, 0.2 V | 28.8 nV/rtHz, 14 over | 25.1 nV/rtHz, 12 over |

The least margin of each loop over all 137 runs of that spec run, read from their logs:

| Loop | Least margin | Where | Most | Attempt 10 | Before the repair |
|---|---|---|---|---|---|
| follower | 63.75 deg | ff_cold, 1.8 V | 80.61 deg | 64.82 deg | 65.91 deg |
| charge amplifier | 84.51 deg | ff_cold, 1.8 V | 88.13 deg | 84.54 deg | 84.50 deg |
| reset, 0.5 pF | 68.37 deg | ff_hot, 0.2 V, 3.135 V | 80.06 deg | 68.35 deg | 68.13 deg |
| reset, 1 pF | 81.09 deg | ff_hot, 2.935 V, 3.135 V | 85.76 deg | 81.01 deg | 81.26 deg |

The open-loop gain's worst point is still ff_hot at 0.2 V, 2.4 dB under attempt 9's. At the top level the gain rose by 7 dB (ss_hot, 3.1 V, tests/predictions.rs), where attempt 9's returned sources sat in triode on the top nodes.

The charge-amplifier loop keeps 84 to 88 degrees everywhere, because its feedback factor is 0.29. The reset loop at 0.5 pF is weakest where S1 is least, at ff_hot and 0.2 V (docs/switches.md). Before the repair opamp_loop took 351 s of CPU over its 137 runs (2.6 s each) with the four loops, measured by rerunning a spec run's decks with `/usr/bin/time`, against 218 s before the reset loops joined it.

The noise aims hold at tt and 1.65 V at 1 kHz (94.6 nV/rtHz) and are missed there at 1 MHz (20.7 nV/rtHz, against 20.9 nV/rtHz with attempt 10 and 19.2 nV/rtHz before the repair), at the NMOS end and at ss_hot. The top sources now carry twice the current and the complement sinks add their own drain noise where the PMOS pair conducts, and the predicted white density, which counts both, rose from 18.3 nV/rtHz to 20.0 nV/rtHz at tt. A quieter second sizing for A1 is left to the noise step, which will show whether the channel needs it.

The offset and supply-rejection rows come from the same run. All five are stretch rows and gate nothing.

| Row | Bar | Figure | Where | State | Attempt 10 | Before the repair |
|---|---|---|---|---|---|---|
| offset_3sigma | 3 sigma about the mean within 3 mV | -2.67 mV to +3.04 mV (mean +0.18 mV, sigma 0.95 mV) | tt, 40 samples | missed | -2.67 mV to +3.04 mV | -2.37 mV to +2.01 mV (sigma 0.73 mV), met |
| offset_systematic (own) | within 1 mV either way | -0.155 mV | tt, no mismatch | met | -0.155 mV | -0.193 mV |
| offset_step (own) | <= 2 mV in every sample | 2.82 mV, 5 of 40 samples over | tt, sample 3 | missed | 2.82 mV, 5 over | 2.42 mV, 1 over |
| psrr | >= 60 dB | 80.99 dB | ff_hot, 1.65 V | met | 80.99 dB | 80.73 dB |
| psrr_levels (own) | >= 60 dB | 77.52 dB | ff_hot, 3.1 V | met | 77.52 dB | 80.09 dB |

Signoff's table gives +3.04 mV as the worst of offset_3sigma, the upper end of mean plus or minus 3 sigma, and -2.67 mV as its least. The offset's spread grew by a third. The complement sinks (5.22 um by 5 um, 10 uA each where the PMOS pair conducts) and the top sources, now at 20 uA, put their current mismatch into the top nodes, where it counts against the input pair's gm like an input offset. At 5 um, the longest length of the tables, a wider sink trades little mismatch for more noise: at gm/ID 8 the sinks' current mismatch falls from about 0.62 % to 0.53 % while their drain noise nearly doubles (table lookups at tt and L = 5 um, with the kit's NMOS threshold mismatch of 7 mV um). The stretch row is left missed and written here.

Sample 3 reads +1.29 mV at 0.2 V, +0.76 mV at 1.65 V and -1.53 mV at 3.1 V, so its step lies between the two input pairs, as sample 38's did before.

PSRR at 1 kHz over every corner and level of the same run (psrr at 1.65 V, psrr_levels at 0.2 V and 3.1 V). These are the op-amp's figures as a follower, not the channel's (see the opening of docs/channel.md). Against attempt 10 no figure moved by more than 0.35 dB, the most at ff_cold and 1.65 V (85.98 dB before):

| Corner | 0.2 V | 1.65 V | 3.1 V |
|---|---|---|---|
| tt | 81.87 dB | 83.33 dB | 84.21 dB |
| ss_hot | 80.03 dB | 81.04 dB | 82.18 dB |
| ss_cold | 82.68 dB | 83.33 dB | 84.42 dB |
| ff_hot | 78.73 dB | 80.99 dB | 77.52 dB |
| ff_cold | 83.84 dB | 85.63 dB | 86.19 dB |
| sf_hot | 80.23 dB | 81.46 dB | 80.54 dB |
| sf_cold | 83.55 dB | 84.35 dB | 85.33 dB |
| fs_hot | 80.10 dB | 82.90 dB | 82.59 dB |
| fs_cold | 83.30 dB | 84.57 dB | 85.53 dB |

The rejection follows the loop gain. Before the repair, a scratch run of the bench at tt and 1.65 V gave 96.3 dB at 10 Hz, 83.2 dB at 1 kHz, 63.4 dB at 10 kHz and 23.4 dB at 1 MHz, so it falls by 20 dB a decade from a few hundred hertz on.

Before the repair, rerunning a spec run's decks with `/usr/bin/time` gave opamp_offset 17.0 s of CPU over its 41 runs (tt, and 40 samples at tt) and opamp_psrr 12.3 s over its 27.

## Sizing attempts

Attempts 1 to 8 were scratch runs of a hand netlist of this topology with the same loop bench, over the 9 corners at 3.3 V (0.2 V, 1.65 V, 3.1 V) and at 3.135 V and 3.465 V (0.2 V, 1.65 V, 2.935 V), and from attempt 3 on the 0.1 V sweep at ff_cold and ss_hot. Attempts 9 to 11 are netlists that leasizer writes from the tables, and attempt 11 is the one in cells/opamp.spice now. The supply current is of one op-amp with its 10 uA reference.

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
| 10 | op-amp repair: 20 uA top sources with complement sinks in place of the returned current, 0.5 uA idle current in the switch mirror | 78.9 dB | 5.67 MHz | 64.8 deg | 95 nV/rtHz | 169 uA |
| 11 | cascode bias nodes bpc and bnc decoupled to their supplies, 1 pF each | 78.9 dB | 5.61 MHz | 63.8 deg | 95 nV/rtHz | 169 uA |
