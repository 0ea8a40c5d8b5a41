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

## Benches

benches/opamp_loop.sp holds one op-amp with a 10 pF load and a loop-gain probe at its output. The probe injects a voltage and then a current (Middlebrook's double injection), and the loop gain is T = (Tv Ti - 1) / (Tv + Ti + 2). The feedback network is switched with `alter` between four loops: the follower (Cf shorted), A1's charge-amplifier loop (Cx = 0.5 pF, Cf = 1 pF, 2 pF from inn to vss), and the reset loop at both settings. In the reset loops the switch cells are in the deck: reset_switch (S1) closed across C1 = 0.5 pF, Cx = 1.1 pF and the 2 pF stray, and C2 either parked on vpark through one feedback_switch (S3, the 0.5 pF setting) or joined across S1 through another (S2, the 1 pF setting). The switches' enables are VCVS copies of vdd whose gains are altered between 0 and 1. A deck parameter such as {vdd} reads as 0 inside .control, which is why the enables are not written as alter of a source's value. The bench prints a0_db and gbw_hz from the follower only, and pm_deg once for each loop. It first checks that the output sits within 5 mV of the input at the operating point, and measures no loop gain otherwise, so a wrong operating point fails the rows instead of passing them. The switches change the DC network and every ac solves its operating point afresh, so the check is repeated before each reset loop.

The DC point of every loop comes from a 1 TH inductor from fb to inn, a short at DC and over 6 TOhm from 1 Hz up. The plan's 1 TOhm resistor across Cf failed ngspice's Newton iteration at 52 of 141 corner and level points of attempt 6, and the transient fallback cannot settle a time constant of seconds, so it left the output at a rail. A 10 GOhm resistor converged at all 141 without the switches, but with S1's rhigh chain in the deck the fallback was needed at every corner and failed at fs_cold. The inductor has no such time constant. A first bench with the two loops on two op-amp instances also failed to converge where each loop converged on its own, which is why one instance serves all four.

Two more aids hold the operating point with the switch cells in the deck. A .nodeset starts inn, fb, out and probe at the input level, and rshunt = 1e10 puts 10 GOhm from every node to ground. The shunt is there for the thermal node of each rhigh segment, which the r3_cmc model ties only through its thermal resistance. Without it ngspice found no operating point at ff_cold 2.6 V, at the bench's first op, and at ff_cold 3.1 V for the reset loop at 1 pF. Rerunning the 137 decks of a spec run with and without the shunt moved a0_db by at most 0.13 dB and pm_deg by at most 0.15 degrees, and with it no deck needed the transient fallback (12 did without). Shunts of 1 GOhm and 30 GOhm also converged everywhere.

tests/loop_probe.rs checks the probe's arithmetic with the bench's own control block around a two-pole VCVS amplifier (80 dB, a pole at 1 kHz, 1 kOhm into 10 pF). The closed-form values are 8.77 MHz and 61.1 degrees for the follower, and the test holds a0_db within 1 %, gbw_hz within 1 % and each pm_deg within 1 degree of them. With the probe inserted the wrong way round, no crossover is found and nothing is printed. With a gain of 190 the DC check refuses the run, and with 210 it passes. The same deck has the bench's reset network with each switch a conductance set by its enable (S1 1 MOhm, S2 and S3 1 Ohm), and both reset loops are held within 1 degree of their closed forms. An input offset of 5.2 mV that appears only with S1 closed, or only with S2 joined, stops the bench before the loop it moves, and one of 4.8 mV does not.

benches/opamp_noise.sp prints the follower's input-referred noise density at 1 kHz and 1 MHz (vn_1k, vn_1m), which two stretch rows of our own hold to 100 nV/rtHz and 20 nV/rtHz at every corner.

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
