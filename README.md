# leasizer

leasizer sizes and draws a capacitive-sensor readout channel in IHP SG13G2 with the 3.3 V devices sg13_hv_nmos and sg13_hv_pmos and the cap_cmim capacitor. The channel is a switched-capacitor charge amplifier with reset, 0.5 pF or 1 pF feedback, transmission-gate switches and a sample-and-hold, around a rail-to-rail class-AB op-amp. It reads coated MEMS cantilevers of 0.5 pF to 1 pF.

leasizer is written in Rust. It builds gm/ID tables of both hv devices from ngspice sweeps of the kit's models at every corner of the specification, for the sizing to read (docs/gmid.md). One circuit model drives both the SPICE netlists in cells/ and the layouts, which the tiler draws shape by shape from the SG13G2 Layout Rules into GDS (crate gds21). No kit PCell or cell is used. `leasizer check` reads the GDS back and fails, naming the device, when a device that the circuit marks for a guard ring is not inside a closed, contacted ring of its own tap type, or when the centroids of a matched group of the op-amp's rows lie more than 10 nm apart. docs/cells.md describes the switch and unit cells, and docs/layout.md the op-amp's device rows, which design/opamp_floorplan.toml plans.

## Use

    make          # gm/ID tables into build/tables/, op-amp, switch and unit sizes into design/sizes.toml, netlists into cells/, the noise bench into benches/ and layouts into build/gds/
    make test     # the tables, the Rust tests, then leasizer's own layout checks on the built GDS

Both commands set up what they need on a fresh machine of this project's kind. `make signoff` runs the sign-off. `make tables` builds the tables alone, `make size` sizes the op-amp, the switches and the unit capacitor and predicts the op-amp's gain, GBW, phase margin, noise and supply current (docs/opamp.md), `make reset-window` sweeps the reset switch's resistance in the reset loop (docs/switches.md), `make test-tables` rewrites the reduced tables that the tests read (tests/cases/tables), `make decks` rewrites benches/channel_noise.sp from benches/channel_noise.in with its slot sources (benches/noise_slots.sh), `make noise-seeds` and `make noise-long` run the noise bench outside sign-off at five seeds and for 256 cycles (docs/noise.md), `make plots` redraws the plots of docs/gmid.md in a Python virtual environment with matplotlib, and `make sketch` redraws the floorplan sketch of docs/layout.md with KLayout's Python module. `leasizer lookup` prints one point of a table.

## Sign-off

The project needs the command `signoff`, which is installed on the project's machines. `signoff run signoff/channel.toml` judges DRC, LVS, extraction, the specification rows, the committed netlists, sizes, test tables and reset-window study against the built ones, and the planted faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is on signoff/pending, the list of what is unmet or not built yet.

signoff/channel.limits.toml is the locked specification, copied unchanged. CI (.ci/run) runs `make test`, builds every netlist, layout and table from source, runs `signoff run signoff/channel.toml` whole, prints signoff/pending and fails when signoff fails.

## Cells

| Cell | Ports | Contents | Area | Wiring capacitance |
|---|---|---|---|---|
| feedback_switch | a, b, en, en_b, vdd, vss | transmission gate, hv NMOS in a p+ guard ring and hv PMOS in an NWell with an n+ guard ring | 82.57 um2 | 4.05 fF |
| reset_switch | a, b, en, en_b, vdd, vss | minimum transmission gate, then 16 rhigh segments of 0.5 um x 30 um in series to b | 545.41 um2 | 71.28 fF |
| sample_switch | a, b, en, en_b, vdd, vss | minimum transmission gate, then 13 rhigh segments of 0.5 um x 5 um in series to b | 140.72 um2 | 14.85 fF |
| cunit | top, bottom | one cap_cmim unit of 125 fF, 9.08 um square, TopMetal1 top plate, Metal5 bottom plate | 105.68 um2 | 3.44 fF |
| opamp | inp, inn, out, ibias, vdd, vss | rail-to-rail class-AB op-amp (docs/opamp.md), netlisted only | not drawn yet | not drawn yet |
| opamp_row_NAME | the nets of the row's devices | the op-amp's 19 device rows, each a cell of its own until the op-amp is placed (docs/layout.md) | 56 um2 to 1664 um2, 7729 um2 in all | 2.4 fF to 185.1 fF |
| channel | vdd, vss, ibias, vmid, vpark, inn, gout, out, reset, sample, fbsel | charge amplifier A1 with reset S1 and feedback C1 and C2 (S2, S3), sample switch S4 onto C3, follower A2, inverters and the bias mirrors (docs/channel.md), netlisted only | not drawn yet | not drawn yet |

Areas and wiring capacitances are signoff's CELL.area_um2 and CELL.wiring_fF from `signoff run signoff/channel.toml --only drc,lvs,pex -v` on 2026-12-23, on the switch sizes of issue 8 and the unit of issue 10 (docs/cells.md), and for the rows from the same command on 2026-12-24.

The sizing targets of the op-amp, the switches and the unit capacitor are in design/channel.toml, and `leasizer size` writes the sizes from them into design/sizes.toml (docs/opamp.md, docs/switches.md, docs/cells.md). The netlister and the tiler read the sizes. benches/ holds the ngspice decks that signoff runs (opamp_loop, opamp_noise, opamp_offset, opamp_psrr, opamp_idd, channel_gain, channel_inl, channel_idd, channel_mismatch, channel_noise, noise_static), the reset-window study deck that `make reset-window` runs, noise_by_hand.sh, which runs channel_noise at one corner and seed outside sign-off, and noise_slots.sh, which writes channel_noise.sp from its template channel_noise.in; edit the template. docs/channel.md describes the channel's benches and docs/noise.md its noise.

## Tools

| Tool | Used for |
|---|---|
| Rust 1.95 (cargo) | leasizer |
| signoff | sign-off |
| ngspice | gm/ID tables and the tests against them, and called by signoff |
| Magic, netgen, KLayout | called by signoff |
| IHP SG13G2 kit under PDK_ROOT | models, layout rules, DRC deck |
| Python 3 with matplotlib | `make plots` only |
| KLayout's Python module ($PYTHON_EXE) | `make sketch` only |

The crates are those named in Cargo.toml at the releases pinned in Cargo.lock. gds21 0.2.0 is the newest release that is not a pre-release.
