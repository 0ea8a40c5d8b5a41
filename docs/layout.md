# Op-amp layout: device rows

The op-amp's 44 MOS devices are drawn in 19 rows, each of one polarity and one length, with the matched groups interdigitated in common centroid and the two output devices alone in closed guard rings. Each row is a cell of its own for now (opamp_row_NAME), netlisted from the op-amp's circuit model and signed off on its own in drc, lvs and pex. Placing the rows and routing them into the op-amp is the next step. The tiler writes flat cells only, so the op-amp's layout will hold the rows' shapes copied in, flattened, and not as instances.

## A row

A row is a run of fingers on shared Activ, left to right, each finger between two source and drain columns. The floorplan gives the order of the fingers as a pattern of letters, one per finger, with D for a dummy at each end. The generator turns each finger so that its column is shared with the neighbour's where the two nets agree, and breaks the Activ where they do not or where the finger widths differ. A pattern that reads the same from both ends is turned as its own mirror image, so that its breaks, and the fingers with them, lie symmetric about the row's centre. Take the input pair p1 and p2 in `ABBA`: the fingers turn as drain-source, source-drain, drain-source, source-drain, so that the columns read n1b, ps, n1a, ps, n1b and every column is shared.

A dummy has its gate and both sides on the rail that keeps it off (vdd for a PMOS row, vss for an NMOS row). It shares Activ only where the row's end column is the rail, as in the two output rows, and otherwise sits on its own Activ one Act.b space away. Its gate pad is joined to its outer column on Metal1. Signoff's LVS drops these shorted dummies, so the row's netlist does not hold them.

Upward from the bottom, a row holds its Metal2 tracks, the gate contacts and pads, the Activ (bottom edge at y = 0), then the tap band. Every net of the row leaves on a Metal2 track of its own, 0.3 um wide on a 0.6 um grid, which runs the whole width of the cell and carries the net's pin at its left end. The track nearest the row is at y = -1.2 um. Each gate and each column off the rail goes down on a Metal1 stub, passing under the nearer tracks, to a Via1 on its own track. The rail's columns go up to the tap band (n+ in the NWell of a PMOS row, p+ for an NMOS row), which carries the rail's track over it, also on the grid. In the output rows a closed guard ring takes the tap band's place, and the tracks leave through its sides on Metal2.

| Rule that sets it | Value |
|---|---|
| Gate pitch | the larger of L + 0.44 um (contact and Cnt.f twice) and 0.96 um (a Metal1 stub between two gate pads, M1.b from both) |
| Break in the Activ | 0.51 um between column centres (contacts, Cnt.c and Act.b) |
| Tap band | 0.5 um above the widest finger at least (pSD.i1 and pSD.d1 for a PMOS, pSD.j1 for an NMOS), centre on the track grid |
| Guard ring | 0.6 um clear of every device shape and stub, the top side's centre on the track grid |

## Floorplan

design/opamp_floorplan.toml gives the rows in the order they stack, bottom to top: the NMOS rows from the output NMOS up to the NMOS input pair, then the PMOS rows from the PMOS input pair up to the output PMOS. A matched group's devices have equal sizes and an even finger count each, so that a one-dimensional common centroid exists. That is why the sizes give the input pairs 16 and 8 fingers (15 and 7 before), the folding sources 6, their cascodes 4 and the complement sinks 2 (`even_fingers` in design/channel.toml). A row whose devices are not all matched says why in `alone`. The floating pairs (fpa with fpb, fna with fnb) are such rows. Each device keeps one finger, beside its diode dp2 or dn2, because the output's rest current follows the translinear loops of fpb with dp2 and fnb with dn2, not fpa against fpb. We tried them split into two fingers each, in common centroid with their diodes, and with that sizing the reset loop's operating point at ff_cold and 1.7 V in opamp_loop came only from ngspice's transient fallback, 11.3 mV off its input level, so that loop went unmeasured there.

Widths are per finger, in um. Area and wiring capacitance are signoff's figures (area_um2 of lvs, wiring_fF of pex) from `signoff run signoff/channel.toml --only drc,lvs,pex` on 2026-12-24.

| Row | Devices (fingers x width) | L (um) | Pattern | Matched | Size (um) | Area (um2) | Wiring (fF) |
|---|---|---|---|---|---|---|---|
| nout | no 4 x 9.995 | 0.45 | `D AAAA D` in a p+ ring | | 9.8 x 15.1 | 148 | 9.2 |
| nreplica | dn1 1 x 6.665 | 0.45 | `D A D` | | 5.6 x 10.0 | 56 | 2.4 |
| nbias | bn 1 x 9.98, bm1 1 x 9.98, bm2 1 x 2.495, bm4 1 x 4.99 | 5 | `D B A E C D` | | 36.4 x 14.8 | 539 | 43.3 |
| ncbias | bncd 1 x 0.975 | 4 | `D A D` | | 16.1 x 4.0 | 64 | 2.7 |
| nswitch | nst, nsd 1 x 3.995, ncm 1 x 1.0, dr2, dr1 1 x 4.0 | 2 | `D T S C Q R D` | | 21.3 x 9.4 | 201 | 25.2 |
| nsink | ncd 1 x 2.61, nda 2 x 2.61, ndb 2 x 2.61 | 5 | `D C ABBA D` | nda, ndb | 41.3 x 7.0 | 290 | 29.7 |
| nmirror | na 2 x 7.505, nb 2 x 7.505 | 5 | `D ABBA D` | na, nb | 35.9 x 11.8 | 424 | 37.7 |
| ncasc | nca 2 x 7.49, ncb 2 x 7.49 | 1.5 | `D ABBA D` | nca, ncb | 15.9 x 13.0 | 207 | 26.4 |
| nfloat | fna, fnb, dn2 1 x 2.0 | 1 | `D A C B D` | | 11.5 x 8.2 | 94 | 15.3 |
| nin | n1 8 x 7.505, n2 8 x 7.505 | 2 | `D ABBA ABBA ABBA ABBA D` | n1, n2 | 47.2 x 13.0 | 614 | 82.7 |
| pin | p1 16 x 9.37, p2 16 x 9.37 | 2 | `D ABBA` eight times `D` | p1, p2 | 86.2 x 15.4 | 1327 | 175.4 |
| pfloat | fpa, fpb, dp2 1 x 4.005 | 1 | `D A C B D` | | 11.5 x 10.6 | 121 | 17.8 |
| pswitch | psw 3 x 6.67 | 1 | `D AAA D` | | 10.9 x 11.8 | 129 | 13.6 |
| pcasc | pca 4 x 7.495, pcb 4 x 7.495 | 1.5 | `D ABBA ABBA D` | pca, pcb | 24.7 x 13.6 | 336 | 46.4 |
| pfold | pa 6 x 8.315, pb 6 x 8.315 | 5 | `D ABBA ABBA ABBA D` | pa, pb | 79.4 x 13.0 | 1032 | 103.2 |
| pbias | pt 5 x 9.98, bpd 3 x 8.315, bm3 1, bm5 2, bm6 1, pcm 2 x 6.235, pidle 1 x 1.245 | 5 | `D TTTTT BBB EFFG HH I D` | | 96.7 x 17.2 | 1664 | 185.1 |
| pcbias | bpcd 1 x 1.965 | 4 | `D A D` | | 16.1 x 5.8 | 93 | 4.1 |
| preplica | dp1 3 x 6.67 | 0.4 | `D AAA D` | | 7.5 x 10.6 | 80 | 4.4 |
| pout | po 13 x 9.235 | 0.4 | `D` 13 `A` `D` in an n+ ring | | 19.7 x 15.7 | 310 | 26.1 |

The rows add up to 7729 um2. The Miller and decoupling capacitors (two 33.3 um and two 25.8 um squares of MIM) are not in these rows; they come with the placement. The bias mirrors (nbias, pbias, nswitch) and the floating pairs are interdigitated but not in common centroid, because the mirrors' outputs carry unequal currents and set bias levels, not the offset. The pbias row's matched outputs, the folding sources pa and pb, have a row of their own.

![The rows, stacked in the floorplan's order](layout/floorplan.png)

The sketch is drawn from the rows' GDS by docs/layout/sketch.py (`make sketch`), which stacks the row cells in the floorplan's order with 2 um between them. It shows sizes and order only. The rows are not yet placed against each other, and the wells of neighbouring rows are not merged.

## Matched-group check

`leasizer check` holds the centroids of the devices of each matched group within 10 nm of each other in both axes. It reads every finger from the GDS alone, as GatPoly over Activ. It follows the gate and both sides through contacts, Metal1, Via1 and Metal2 to the pin labels, and gives the finger to the device of the row's circuit with those three nets. A finger with all three nets on the rail is a dummy. A finger that no device owns, a device with another finger count than its sizes give, a net with two pin names or a side that reaches no pin is a finding, so a row that cannot be read fails.

A one-pitch tolerance would pass the faults the check is for. In ABAB order the two centroids sit exactly one pitch apart (2.44 um in the pin row), and one swapped finger pair moves them by a fraction of a pitch. tests/rows.rs draws both and holds that each fails, that a gate moved 20 nm (10 nm on its two-finger device's centroid) passes and 25 nm fails whichever device moves, and that a garbled or missing GDS, a removed finger, removed vias and two pins on one net each fail. The check passes on all 19 drawn rows.

The guard-ring check of the switch cells also runs on the output rows. The planted fault guard_ring_dropped (tests/faults/guard_ring_dropped.patch) makes the tiler draw a tap band in place of the output NMOS's ring, and signoff's faults check holds that `leasizer check` then fails.

## Sizes and the reset-window study

The even finger counts moved the op-amp's predicted figures by less than 0.2 % (design/sizes.toml). In sign-off the largest move is in supply_current_flatness, from 11.6 % to 12.8 % at ff_cold and 3.465 V against its 15 % bar (`signoff run signoff/channel.toml --only spec`, 2026-12-24). Runs of opamp_idd at that point with one group of changed devices at a time put all of it on the complement sinks, now two fingers of 2.61 um each, the finger of their diode ncd (12.85 %). The input pairs, folding sources and cascodes alone leave it at 11.6 %. The floating pairs split as well had added 1.1 points more. The other rows moved less, as signoff/pending now gives them.

The sizing with the floating pairs split met NaN at the reset-window study's operating point at ff_cold, 3.1 V, 1 pF and 100 kOhm, although each group of changed devices alone did not. A 1 TOhm shunt on every node (rshunt) of benches/reset_window.sp finds it, and moves the earlier sizes' phase margin there by 0.0005 degrees (60.378 against 60.3775), so the shunt stays. With the sizes now committed the study's table (docs/reset_window.txt) moved by at most 0.1 degrees and 13 uV.

## CPU

The row cells add 14.5 s of CPU to signoff's drc, lvs and pex: `/usr/bin/time signoff run signoff/channel.toml --only drc,lvs,pex` took 34.2 s of CPU with them and 19.7 s with the cells list cut back to the switch and unit cells (2026-12-24, eight cores, other runs beside it). In the CI run of commit 6c5decb on a clean clone (2026-12-24, eight cores), drc, lvs and pex of all 23 laid-out cells took 8 s, 3 s and 8 s, and the fault guard_ring_dropped 17 s, most of it the release build of the patched leasizer. tests/rows.rs takes under a second.
