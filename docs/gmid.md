# gm/ID tables

leasizer sizes the op-amp and the switches from the kit's own device models, read into gm/ID tables, and not from square-law estimates. A table holds one device, sg13_hv_nmos or sg13_hv_pmos, at one corner of the specification. It is made of curves of VGS from 0 V to 3.3 V in 10 mV steps, one for each length, VDS and VSB. Every point is an ngspice operating point of a 10 um device.

| Swept | Values |
|---|---|
| VGS | 0 V to 3.3 V in 10 mV steps |
| VDS | 0.1 V, 0.2 V, 0.25 V, 0.3 V, 0.35 V, 0.4 V, 0.5 V, 0.8 V, 1.65 V |
| VSB | 0 V, 0.2 V, 0.4 V, 0.7 V, 1 V, 1.5 V, 2 V (the input pairs reach 2 V at the ends of the range) |
| L | 0.45 um (NMOS) or 0.40 um (PMOS), 0.6, 0.8, 1, 1.5, 2, 3 and 5 um |
| W | 10 um, one finger |
| corner | the nine of the specification, process and temperature |

`make tables` writes build/tables/DEVICE_CORNER.tbl and build/tables/triode.txt. Each device, corner and length is one deck with a device for each VDS and VSB (63 of them) on a common gate source, 144 decks in all. Every deck runs in its own folder under build/tables/runs, with the kit's .spiceinit beside it, in one ngspice process on one thread, and the runs share the cores. On 2026-12-23 on this machine `make tables` took 21 s wall and 108 s of CPU on 8 cores, and `leasizer tables` alone took 67 s wall and 125 s of CPU on two (`taskset -c 0,1`). The tables fill 419 MB and their runs 616 MB, all under build/.

The VDS steps are dense from 0.2 V to 0.5 V, because the folding sources and cascodes of the op-amp sit there, at the edge of saturation, where gm/gds changes by a decade or more between 0.3 V and 0.8 V. The VSB steps are dense below 1 V, where the body effect bends most. No curve is swept above 1.65 V, because at 3.2 V the short PMOS at ff_hot gives a negative gm from leakage near the floor of the curve.

## Table format

A table is plain text. The first line names its generator. Lines of `key value` give the device, corner, process, temperature and width, then a `columns` line names the columns of the rows below it.

| Column | Unit | Content |
|---|---|---|
| l_um, vds, vsb, vgs | um, V | the point (magnitudes for the PMOS) |
| id, gm, gds, gmb | A, S | of the whole 10 um device |
| cgg, cgs, cgd | F | including the overlap capacitances |
| vth, vdsat | V | the model's threshold and saturation voltage |
| sth | A2/Hz | white drain-noise density, the same at 1 Hz and 1 MHz |
| sfl_1hz, sfl_1mhz | A2/Hz | flicker drain-noise density at 1 Hz and at 1 MHz |

The PSP model reports the intrinsic capacitances and the gate-source and gate-drain overlaps as separate outputs, so leasizer adds the overlaps in. Its gate-bulk overlap is no output, and the table lacks it (about 0.3 fF of the 38.6 fF that an AC simulation gives at L = 1 um, VGS = 1.2 V). The flicker density at 1 MHz is the 1 Hz value scaled by the model's own frequency exponent (1 for the NMOS, 1.152 for the PMOS).

Each curve starts at the first VGS where ID reaches 1 pA. Below that the model's currents are numerical noise, and gm can come out negative.

## Lookup

A lookup names the table, a length inside the swept range, a stored VDS and VSB, and the bias as gm/ID, VGS or ID/W. Along the curves of the two swept lengths around the query, it takes the two stored rows around the bias and interpolates linearly between them. By gm/ID it uses the branch from the greatest gm/ID up to 3.3 V, which is the one that sizing needs. It then interpolates linearly in L between the two results. A length, VGS or gm/ID outside the swept range fails with a message, and so does a VDS or VSB that was not swept.

To place a device in a circuit, `Table::operating` also takes a VDS and VSB between the stored ones. It looks up the four stored curves around them and interpolates linearly, except gm/gds, which is interpolated on a log scale. `Table::current` gives the drain current at a VGS the same way, and zero below the first swept VGS of a curve. A VDS or VSB outside the swept range fails. The op-amp's predictions (docs/opamp.md) use both.

It returns gm/ID, ID/W, gm/gds, fT = gm / (2 pi cgg), cgg/W, VGS, vth, vdsat, the three noise densities per um of width and gmb/gm. `leasizer lookup` prints one point:

    leasizer lookup --table build/tables/sg13_hv_nmos_tt.tbl --length 1 --vds 0.8 --gm-id 15

## The devices at tt

The plots are made from the tables with `make plots`, which runs docs/gmid/plot_gmid.py on build/tables. They show ID/W, gm/gds and fT against gm/ID at VDS = 0.8 V and VSB = 0 V, one curve per length.

![sg13_hv_nmos at tt](gmid/sg13_hv_nmos_tt.png)

![sg13_hv_pmos at tt](gmid/sg13_hv_pmos_tt.png)

At a moderate gm/ID of 15, VDS = 0.8 V and VSB = 0 V the tables give (from `leasizer lookup` as above, with --length 0.6, 1 and 2 on both devices):

| Device | L (um) | ID/W (A/um) | gm/gds | fT (Hz) | VGS (V) | flicker corner (Hz) |
|---|---|---|---|---|---|---|
| sg13_hv_nmos | 0.6 | 9.54e-7 | 64 | 1.10e9 | 0.711 | 742 k |
| sg13_hv_nmos | 1 | 4.79e-7 | 112 | 3.74e8 | 0.686 | 231 k |
| sg13_hv_nmos | 2 | 2.08e-7 | 217 | 9.07e7 | 0.653 | 52 k |
| sg13_hv_pmos | 0.6 | 2.29e-7 | 353 | 3.03e8 | 0.676 | 54 k |
| sg13_hv_pmos | 1 | 1.34e-7 | 881 | 1.13e8 | 0.695 | 19 k |
| sg13_hv_pmos | 2 | 6.38e-8 | 2021 | 2.81e7 | 0.705 | 5 k |

The flicker corner is the frequency where the flicker density falls to the white one. The PMOS corner lies a decade below the NMOS one at the same size and bias, which matters for A1's input pair (leasizer architecture, Noise).

## The on-resistance law

The switches are sized from the on-resistance of a MOS in triode, R = L / (mu_cox W (VGS - Vt)) (MEMS Cantilever Sensor System With CMOS Readout Circuit, section 3.2.2.4, equation 3.8). mu_cox and Vt come from the VDS = 0.1 V curve of each length and VSB. A straight line is fitted to ID / VDS against VGS, from 0.5 V above the model's threshold up to 3.3 V. Its slope gives mu_cox, and its zero less VDS/2 gives Vt, because the triode current at VDS is mu_cox W/L (VGS - Vt - VDS/2) VDS.

The conductance bends, from mobility loss at high VGS and from the approach to threshold at low VGS, so the line holds only along its fit, and worst at its low end. With the fit starting 0.5 V above threshold, the largest departure of the line from the table at any corner, length and VSB is 46.6 % (NMOS, fs_cold, L = 0.6 um, VSB = 0 V), read from the worst_pct column of build/tables/triode.txt after `make tables` (`sort -k8 -g build/tables/triode.txt | tail -1`). That is inside the factor of 1.5 that the plan holds every prediction to. The law refuses a VGS below the start of its fit, and a fit that departs by 50 % or more. Vt is the line's own value and lies well under the model's threshold.

| Device | L (um) | VSB (V) | mu_cox (A/V2) | Vt (V) | fit from VGS (V) | largest departure |
|---|---|---|---|---|---|---|
| sg13_hv_nmos | 1 | 0 | 1.196e-4 | 0.373 | 1.13 | 37.0 % |
| sg13_hv_nmos | 1 | 1 | 1.189e-4 | 0.693 | 1.36 | 29.8 % |
| sg13_hv_pmos | 1 | 0 | 2.892e-5 | 0.282 | 1.18 | 22.8 % |
| sg13_hv_pmos | 1 | 1 | 2.807e-5 | 0.818 | 1.57 | 14.9 % |

These are the tt rows of tests/cases/tables/triode.txt. The switch sizing must still check its on-resistance in ngspice at each level, because the largest departures lie near the start of the fit, where a transmission gate's weaker device works.

## How the tables are checked

The Rust tests read reduced tables in tests/cases/tables (tt, L = 1 um and 1.5 um, VDS = 0.1 V and 0.8 V, VSB = 0 V and 1 V), which `make test-tables` writes with the same command. signoff's rebuilt check compares them with a fresh build in every CI run.

| Test (tests/tables.rs) | What it holds |
|---|---|
| off_grid_* | At L = 1.25 um and VGS 0.3 of the way between two stored points, looked up by VGS and by gm/ID, ID/W, gm/gds and VGS (or gm/ID) agree with an ngspice operating point of a device of exactly that length and bias within half the step between their values at 1 um and 1.5 um. At L = 1 um the bound is half the step between the two stored rows. Both devices are held in moderate and strong inversion, at VSB = 0 V and 1 V (design review R9). |
| every_looked_up_value_lies_between_its_neighbours | every figure at L = 1.2 um lies between its values at the two swept lengths |
| queries_just_past_each_end_fail, unstored_vds_or_vsb_fails | L, VGS and gm/ID on each end pass and just past it fail |
| both_orders_of_two_lengths_give_the_same_result | a table with its lengths in the other order gives the same lookups |
| current_density_* | a lookup by ID/W returns the gm/ID that gave that ID/W within 1 %, and ID/W just past each end fails |
| gate_capacitance_and_ft_match_an_ac_simulation | cgg within 5 % of the AC gate current at 1 MHz, fT within 10 % of the current gain at 100 MHz |
| noise_densities_match_a_noise_simulation | drain noise at 1 Hz and 1 MHz within 10 % of ngspice's .noise |
| on_resistance_of_* | the law within 10 % of ngspice at 10 mV for W = 10 um, and within 20 % for W = 2 um, at L = 1.25 um, VGS = 2 V, VSB = 1 V |
| missing, garbled, short and empty tables, sweep outputs and decks | each fails with a message |

tests/predictions.rs holds the lookup between stored biases to ngspice at one point near the edge of saturation (NMOS, 10 um x 5 um, VGS 0.9 V, VDS 0.255 V, VSB 0.25 V at tt), ID within 3 % and gm/gds within 15 %. At VDS 0.295 V, where a swapped VDS edge would read, ngspice gives gm/gds twice as high, and at VSB 0.35 V ID 19 % lower. In the run of `cargo test --release --test predictions -- --nocapture` on 2026-12-23 the lookup gave ID 5.617 uA against 5.554 uA and gm/gds 29.10 against 29.56. A VDS or VSB past the swept range fails there too.

In the run of `cargo test --release --test tables -- --nocapture --test-threads 1` for this note, the second simulations gave:

| Figure | Table | ngspice |
|---|---|---|
| cgg, NMOS, L = 1 um, VGS = 1.2 V, VDS = 0.8 V | 38.30 fF | 38.57 fF |
| fT, same point | 2.60 GHz | 2.58 GHz |
| drain noise, PMOS, L = 1 um, VGS = 1 V, at 1 Hz | 1.5688e-18 A2/Hz | 1.5688e-18 A2/Hz |
| drain noise, same, at 1 MHz | 1.877e-24 A2/Hz | 1.899e-24 A2/Hz |
| on-resistance, NMOS, W = 10 um | 812 Ohm | 773 Ohm |
| on-resistance, PMOS, W = 10 um | 3827 Ohm | 3719 Ohm |
| on-resistance, NMOS, W = 2 um | 4060 Ohm | 3961 Ohm |
| on-resistance, PMOS, W = 2 um | 19135 Ohm | 17796 Ohm |

The planted fault gmid_interp_sign (tests/faults/gmid_interp_sign.patch) turns the interpolation's sign, and signoff's faults check proves that the off-grid tests fail with it.
