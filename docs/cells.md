# Cells

The channel is built from a few small cells that leasizer netlists and draws from one circuit model. So far these are the transmission gate, which every switch of the channel uses, and the unit capacitor of the feedback and hold arrays. Both are flat cells drawn from the tiler's primitives, and every shape comes from a rule value in src/pdk.rs.

## tgate

The transmission gate joins a and b when en is high and en_b is low. The NMOS sits at the bottom in a closed p+ guard ring that also ties the substrate to vss. The PMOS is mirrored above it, so that its gate faces up, in an NWell with a closed n+ ring tied to vdd. Both share one gate pitch, so their source and drain columns line up and a and b run straight up on Metal2. The gates leave through the rings on Metal2, en at the bottom edge and en_b at the top. The whole tile is under ThickGateOx.

| Port | Layer | Function |
|---|---|---|
| a, b | Metal2 | switched terminals (NMOS and PMOS sources on a, drains on b) |
| en | Metal2 | NMOS gate, closes the switch when high |
| en_b | Metal2 | PMOS gate, closes the switch when low |
| vdd | Metal1, n+ ring | NWell and PMOS body |
| vss | Metal1, p+ ring | substrate and NMOS body |

The default sizes are 1 um / 0.45 um for the NMOS and 1 um / 0.40 um for the PMOS, one finger each. Switch sizing (step 3 of the plan) will replace them.

The ring sits 0.6 um from the device's own shapes. That clears pSD.j1 (0.40 um from pSD to an NFET gate) around the NMOS, and pSD.d1 beyond the PMOS's own pSD, which encloses its gate by pSD.i1. The NWell encloses the n+ ring by NW.e1 and stays 0.7 um from the p+ ring, over NW.f1.

## cunit

One cap_cmim unit, 9 um x 9 um of MIM. The Metal5 bottom plate encloses the MIM by MIM.c. The TopMetal1 top plate is kept 0.6 um inside the MIM, the MIM.e distance, and reaches the MIM through an 8 x 8 array of TopVia1. The bottom pin sits on the Metal5 margin outside the MIM, because Magic reads Metal5 under the MIM as the capacitor itself.

| Port | Layer | Function |
|---|---|---|
| top | TopMetal1 | top plate, the first terminal of cap_cmim |
| bottom | Metal5 | bottom plate |

## Results

From `signoff run signoff/channel.toml -v` on 2026-12-22, on the commit that adds this file (build/signoff/channel/report.json). DRC, LVS and extraction pass for both cells.

| Cell | Area | Wiring capacitance | Extraction |
|---|---|---|---|
| tgate | 60.07 um2 | 2.83 fF | parasitics = "rc" |
| cunit | 104.04 um2 | 3.41 fF | parasitics = "c" |

`leasizer check` finds both rings of the tgate closed and contacted.
