//! Cell layouts drawn from the circuit model. Device sizes and port names come
//! from the circuit, so the layout and the netlist cannot drift apart.

use super::geometry::{Cell, Rect};
use super::primitives::{self, Polarity};
use crate::netlist::{Circuit, DeviceKind};
use crate::pdk;

/// Clearance from a device's own shapes to the inner edge of its guard ring, wider
/// than pSD.j1 (pSD to an NFET gate) and pSD.d1 plus the PMOS's pSD.i1.
pub const RING_CLEARANCE: i32 = 600;
/// Gap between the NMOS ring and the NWell, wider than NW.f1.
pub const WELL_GAP: i32 = 700;
/// Width of the Metal2 wires and the side of a port's pin square.
const WIRE: i32 = 300;
const PIN: i32 = 380;

/// A port's pin: a square of the given side on the metal's pin layer and its text, over drawn metal.
fn pin(cell: &mut Cell, metal: pdk::Layer, name: &str, x: i32, y: i32, side: i32) {
    let pin_layer = pdk::pin_layer(metal);
    cell.add(pin_layer, Rect::centred(x, y, side, side));
    cell.label(pin_layer, name, x, y);
}

/// Transmission gate: the NMOS in a p+ ring at the bottom, the PMOS in an NWell with
/// an n+ ring above it, gates facing out, so that a and b run straight up on Metal2.
pub fn tgate(circuit: &Circuit) -> Cell {
    let nmos_device = circuit.device("nmos");
    let pmos_device = circuit.device("pmos");
    assert_eq!(nmos_device.kind, DeviceKind::Nmos);
    assert_eq!(pmos_device.kind, DeviceKind::Pmos);
    assert!(nmos_device.fingers == 1 && pmos_device.fingers == 1, "the tgate tile draws one finger per device");
    assert!(
        nmos_device.guard_ring && pmos_device.guard_ring,
        "the tgate tile rings both devices, and its rings are their body ties"
    );
    let net = |device: &crate::netlist::Device, index: usize| device.terminals[index].clone();
    assert!(
        net(nmos_device, 0) == net(pmos_device, 0) && net(nmos_device, 2) == net(pmos_device, 2),
        "the tgate tile expects both devices between the same two nets"
    );
    let mut cell = Cell::new(&circuit.name);

    // one gate pitch for both, so the source and drain columns line up
    let pitch = primitives::min_pitch(nmos_device.length).max(primitives::min_pitch(pmos_device.length));
    let nmos = primitives::mos(Polarity::N, nmos_device.width, nmos_device.length, 1, pitch);
    let pmos = primitives::mos(Polarity::P, pmos_device.width, pmos_device.length, 1, pitch);

    // NMOS and its substrate ring
    cell.place(&nmos.cell, 0, 0, false);
    let nmos_ring = primitives::guard_ring(&mut cell, Polarity::P, nmos.cell.bbox().grow(RING_CLEARANCE));

    // PMOS mirrored above, in its NWell and n+ ring
    let pmos_extent = pmos.cell.bbox().mirror_y();
    let pmos_well_rel = pmos_extent.grow(RING_CLEARANCE + primitives::RING_WIDTH + pdk::NW_E1);
    let lift = nmos_ring.top + WELL_GAP - pmos_well_rel.bottom;
    cell.place(&pmos.cell, 0, lift, true);
    let pmos_ring =
        primitives::guard_ring(&mut cell, Polarity::N, pmos_extent.translate(0, lift).grow(RING_CLEARANCE));
    let well = pmos_ring.grow(pdk::NW_E1);
    cell.add(pdk::NWELL, well);

    // a and b: Metal2 from each NMOS column straight up to the PMOS column
    let mut pins = Vec::new();
    for (index, nmos_column) in nmos.columns.iter().enumerate() {
        let pmos_column = pmos.columns[index].mirror_y().translate(0, lift);
        let (x, y_low) = nmos_column.centre();
        let (_, y_high) = pmos_column.centre();
        primitives::via_stack(&mut cell, x, y_low, 0, 1);
        primitives::via_stack(&mut cell, x, y_high, 0, 1);
        cell.add(pdk::METAL2, Rect::new(x - WIRE / 2, y_low, x + WIRE / 2, y_high));
        pins.push((x, (nmos_ring.top + well.bottom) / 2));
    }
    let source = net(nmos_device, 2);
    let drain = net(nmos_device, 0);
    pin(&mut cell, pdk::METAL2, &source, pins[0].0, pins[0].1, WIRE);
    pin(&mut cell, pdk::METAL2, &drain, pins[1].0, pins[1].1, WIRE);

    // gates leave through the rings on Metal2
    let (x, y) = nmos.gate_metal.centre();
    primitives::via_stack(&mut cell, x, y, 0, 1);
    let en_end = nmos_ring.bottom - PIN;
    cell.add(pdk::METAL2, Rect::new(x - WIRE / 2, en_end - PIN / 2, x + WIRE / 2, y));
    cell.add(pdk::METAL2, Rect::centred(x, en_end, PIN, PIN));
    pin(&mut cell, pdk::METAL2, &net(nmos_device, 1), x, en_end, PIN);

    let (x, y) = pmos.gate_metal.mirror_y().translate(0, lift).centre();
    primitives::via_stack(&mut cell, x, y, 0, 1);
    let en_b_end = pmos_ring.top + PIN;
    cell.add(pdk::METAL2, Rect::new(x - WIRE / 2, y, x + WIRE / 2, en_b_end + PIN / 2));
    cell.add(pdk::METAL2, Rect::centred(x, en_b_end, PIN, PIN));
    pin(&mut cell, pdk::METAL2, &net(pmos_device, 1), x, en_b_end, PIN);

    // supplies on the rings, away from the gate wires
    let band = primitives::RING_WIDTH;
    pin(&mut cell, pdk::METAL1, &net(nmos_device, 3), nmos_ring.left + band / 2, nmos_ring.bottom + band / 2 + band, band);
    pin(&mut cell, pdk::METAL1, &net(pmos_device, 3), pmos_ring.left + band / 2, pmos_ring.top - band / 2 - band, band);

    // thick gate oxide over the whole tile
    let extent = cell.bbox();
    cell.add(pdk::THICK_GATE_OX, extent.grow(pdk::TGO_C));
    cell
}

/// One MIM unit with its plates as ports: top on TopMetal1, bottom on the Metal5 margin.
pub fn cunit(circuit: &Circuit) -> Cell {
    let device = &circuit.devices[0];
    assert_eq!(device.kind, DeviceKind::Mim);
    let mut cell = Cell::new(&circuit.name);
    let unit = primitives::mim_unit(&mut cell, device.width, device.length);
    let (x, y) = unit.top.centre();
    pin(&mut cell, pdk::TOP_METAL1, &device.terminals[0], x, y, PIN);
    let (_, y) = unit.bottom.centre();
    pin(&mut cell, pdk::METAL5, &device.terminals[1], unit.bottom.left + pdk::MIM_C / 2, y, PIN);
    cell
}

/// The layout of a circuit that leasizer draws.
pub fn draw(circuit: &Circuit) -> Cell {
    match circuit.name.as_str() {
        "tgate" => tgate(circuit),
        "cunit" => cunit(circuit),
        name if name.ends_with("_switch") && circuit.devices.len() == 2 => tgate(circuit),
        other => panic!("leasizer draws no cell named {other}"),
    }
}
