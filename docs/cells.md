# Cells

The channel is built from a few small cells that leasizer netlists and draws from one circuit model. These are the three switch cells and the unit capacitor of the feedback and hold arrays. All are flat cells drawn from the tiler's primitives, and every shape comes from a rule value in src/pdk.rs.

## Switches

Every switch of the channel is a transmission gate between a and b. The feedback switch (feedback_switch) is the gate alone. The reset and sample switches (reset_switch and sample_switch) use a minimum gate from a to an inner net mid, followed by straight rhigh segments in series from mid to b. The sizes come from design/sizes.toml.

| Cell | NMOS W / L | PMOS W / L | Resistor |
|---|---|---|---|
| feedback_switch | 1.98 um / 0.45 um | 3.96 um / 0.40 um | none |
| reset_switch | 0.3 um / 0.45 um | 0.3 um / 0.40 um | 16 segments, 0.5 um x 30 um each |
| sample_switch | 0.3 um / 0.45 um | 0.3 um / 0.40 um | 13 segments, 0.5 um x 5 um each |

All three have the same ports.

| Port | Layer | Function |
|---|---|---|
| a | Metal2 | switched terminal on the gate's sources |
| b | Metal2 | switched terminal, on the gate's drains or on the resistor's last head |
| en | Metal2 | NMOS gate, closes the switch when high |
| en_b | Metal2 | PMOS gate, closes the switch when low |
| vdd | Metal1, n+ ring | NWell and PMOS body |
| vss | Metal1, p+ ring | substrate, NMOS body and the resistor's substrate |

### Gate tile

The NMOS sits at the bottom in a closed p+ guard ring that also ties the substrate to vss. The PMOS is mirrored above it, so that its gate faces up, in an NWell with a closed n+ ring tied to vdd. Both share one gate pitch, so their source and drain columns line up and the two channel nets run straight up on Metal2. The gates leave through the rings on Metal2, en at the bottom edge and en_b at the top. The whole tile is under ThickGateOx.

A channel net gets a pin only when it is a port of the circuit, so mid carries no label. On a narrow device the gate's Via1 is moved away from the Activ, because its Metal2 pad would otherwise come closer than M2.b to the column pads. This happens on the 0.3 um devices of reset_switch and sample_switch.

The ring sits 0.6 um from the device's own shapes. That clears pSD.j1 (0.40 um from pSD to an NFET gate) around the NMOS, and pSD.d1 beyond the PMOS's own pSD, which encloses its gate by pSD.i1. The NWell encloses the n+ ring by NW.e1 and stays 0.7 um from the p+ ring, over NW.f1.

### Resistor block

Each rhigh segment is one straight GatPoly strip with a head at both ends. PolyRes covers exactly the body of its own strip, so the body length is the segment's l and Magic sees every strip as a separate resistor. Each head holds one square contact placed exactly Rhi.d (0.20 um) from the SalBlock edge, with Cnt.d of poly around it. One SalBlock rectangle covers the bodies of all strips and reaches Sal.c past the outer strips. pSD and nSD are one identical rectangle (Rhi.b), and EXTBlock another, each enclosing all the poly by 0.18 um (Rhi.c, Rhi.e).

The strips stand Gat.b (0.18 um) apart. Metal1 bars join them in series, strips 1 and 2 at the top, 2 and 3 at the bottom, and so on. The bottom head of the first strip takes mid, and the free head of the last strip is b. With an even number of segments, as in reset_switch, that is the last strip's bottom head, and with an odd number, as in sample_switch, its top head.

The block is placed right of the gate tile, 1 um from its NWell, pSD and rings, so it is well out of the ThickGateOx and clears EXTB.c. The bottoms of the block and the tile are aligned. mid runs on Metal2 from the gate's drain column across to the first head, and b is a Metal2 pin over a Via1 on the last head. There is no tap of its own under the block, because the substrate is tied to vss through the NMOS's p+ ring.

The tile draws only what it can draw faithfully. It refuses a circuit, with a message, when a segment is narrower than Rhi.a or shorter than Rhi.f, when the segments do not form one chain from mid to a port, when they differ in size, or when a segment's substrate is not the NMOS's body net.

## cunit

One cap_cmim unit, a square of MIM sized for a capacitance at the typical corner. Four units make C1 or C2 (0.5 pF each) and sixteen make C3, so an error in the unit shows directly in every uncalibrated Cx reading. The target of 125 fF is in design/channel.toml, and `leasizer size` solves the kit's area term (1.5 fF/um2) and edge term (40 aF/um of perimeter) for the side, which it rounds to the 10 nm step and writes into design/sizes.toml. The netlister and the tiler draw the unit from that side. For 125 fF the side is 9.08 um, which gives 125.122 fF, 0.1 % over the target. The 9 um unit drawn before gave 122.94 fF and would have read every Cx 1.7 % high.

| Quantity | Value |
|---|---|
| target | 125 fF |
| side | 9.08 um |
| closed form, area plus edge | 125.122 fF |
| ngspice at tt (cap_typ, 27 C), 1 MHz | 125.122 fF |

The ngspice figure is from `cargo test --release --locked --test cunit -- --nocapture` on 2026-12-23. Its test drives the top plate of the committed cells/cunit.spice with 1 V at 1 MHz, grounds the bottom plate and takes the capacitance from the plate current. It must lie within 0.1 % of the closed form, so a unit of twice the area fails, and so does a missing or unparsed ngspice output. Because the capacitance is symmetric in width and length, a swap of the two cannot show here. That is caught by the netlister's own test on a rectangular unit (tests/netlist.rs). `leasizer size` refuses a target whose square would break MIM.f or MIM.g or leave no room for the top plate.

The Metal5 bottom plate encloses the MIM by MIM.c. The TopMetal1 top plate is kept 0.6 um inside the MIM, the MIM.e distance, and reaches the MIM through an 8 x 8 array of TopVia1. The bottom pin sits on the Metal5 margin outside the MIM, because Magic reads Metal5 under the MIM as the capacitor itself.

| Port | Layer | Function |
|---|---|---|
| top | TopMetal1 | top plate, the first terminal of cap_cmim |
| bottom | Metal5 | bottom plate |

## Results

The figures are from `signoff run signoff/channel.toml --only drc,lvs,pex -v` on 2026-12-23, on the switch sizes of issue 8 (16 and 13 segments) and the 9.08 um unit of issue 10, in the commit that records them (build/signoff/channel/report.json). DRC, LVS and extraction pass for all four cells. The area is signoff's CELL.area_um2 and the wiring capacitance its CELL.wiring_fF.

| Cell | Size | Area | Wiring capacitance | Extraction |
|---|---|---|---|---|
| feedback_switch | 5.71 um x 14.46 um | 82.57 um2 | 4.05 fF | parasitics = "rc" |
| reset_switch | 17.47 um x 31.22 um | 545.41 um2 | 71.28 fF | parasitics = "rc" |
| sample_switch | 15.43 um x 9.12 um | 140.72 um2 | 14.85 fF | parasitics = "rc" |
| cunit | 10.28 um x 10.28 um | 105.68 um2 | 3.44 fF | parasitics = "c" |

Of the 3.44 fF of the extracted cunit, 0.43 fF lies between the plates beside the device, so the extracted unit is 125.55 fF, 0.44 % over its target. The rest lies from the plates to the substrate, 1.89 fF on the bottom plate and 1.13 fF on the top plate.

In the extracted reset_switch, 68.4 fF of the 71.28 fF sits on capacitors that touch a net inside the resistor chain (summed from its extracted netlist). LVS compares the resistor sizes after merging the series segments, but not their bodies.

`leasizer check` finds both rings of each switch closed and contacted.

tests/cells.rs holds the bounding box of each drawn cell, and of each of its layers, to tests/cases/cell_extents.txt, to the nanometre. A legal change of a drawn rule value, such as a wider pSD enclosure, passes DRC and the ring check but moves a layer's box, so it fails that test until the file is renewed from the lines the test prints. The whole-cell lines agree with the areas above.
