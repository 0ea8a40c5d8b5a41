//! Cell layouts drawn from the circuit model. Device sizes and port names come
//! from the circuit, so the layout and the netlist cannot drift apart.

use super::geometry::{Cell, Rect};
use super::primitives::{self, Polarity};
use crate::netlist::{Circuit, Device, DeviceKind};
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
pub(super) fn pin(cell: &mut Cell, metal: pdk::Layer, name: &str, x: i32, y: i32, side: i32) {
    let pin_layer = pdk::pin_layer(metal);
    cell.add(pin_layer, Rect::centred(x, y, side, side));
    cell.label(pin_layer, name, x, y);
}

/// Gap from the gate tile's wells, implants and rings to a resistor block, at least
/// EXTB.c and kept wide so that the block is well out of the ThickGateOx.
pub const RESISTOR_CLEARANCE: i32 = 1000;

/// The gate tile as drawn, with the Metal2 of its two channel nets.
struct Gate {
    cell: Cell,
    /// Source and drain net of both devices, each with the point where its pin sits.
    channels: [(String, i32, i32); 2],
}

/// A gate's via to Metal2 at (x, y), with Metal1 from the gate contacts out to it; returns y.
/// A narrow device's gate via moves away from the Activ to keep M2.b from the column pads.
fn gate_via(cell: &mut Cell, gate_metal: Rect, x: i32, y: i32) -> i32 {
    let pads = primitives::via_stack(cell, x, y, 0, 1);
    let link = pads[0].union(&Rect::new(pads[0].left, gate_metal.bottom, pads[0].right, gate_metal.top));
    cell.add(pdk::METAL1, link);
    y
}

/// Transmission gate: the NMOS in a p+ ring at the bottom, the PMOS in an NWell with
/// an n+ ring above it, gates facing out, so that a and b run straight up on Metal2.
pub fn tgate(circuit: &Circuit) -> Cell {
    gate_tile(circuit).cell
}

/// The tgate tile. A channel net that is no port of the circuit gets no pin.
fn gate_tile(circuit: &Circuit) -> Gate {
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
    let (mut nmos_pads, mut pmos_pads) = (Vec::new(), Vec::new());
    for (index, nmos_column) in nmos.columns.iter().enumerate() {
        let pmos_column = pmos.columns[index].mirror_y().translate(0, lift);
        let (x, y_low) = nmos_column.centre();
        let (_, y_high) = pmos_column.centre();
        nmos_pads.push(primitives::via_stack(&mut cell, x, y_low, 0, 1)[1]);
        pmos_pads.push(primitives::via_stack(&mut cell, x, y_high, 0, 1)[1]);
        cell.add(pdk::METAL2, Rect::new(x - WIRE / 2, y_low, x + WIRE / 2, y_high));
        pins.push((x, (nmos_ring.top + well.bottom) / 2));
    }
    let channels = [(net(nmos_device, 2), pins[0].0, pins[0].1), (net(nmos_device, 0), pins[1].0, pins[1].1)];
    for (name, x, y) in &channels {
        if circuit.ports.contains(name) {
            pin(&mut cell, pdk::METAL2, name, *x, *y, WIRE);
        }
    }

    // gates leave through the rings on Metal2
    let (x, y) = nmos.gate_metal.centre();
    let lowest = nmos_pads.iter().map(|pad| pad.bottom).min().expect("columns drawn");
    let y = gate_via(&mut cell, nmos.gate_metal, x, y.min(lowest - pdk::MN_B - nmos_pads[0].height() / 2));
    let en_end = nmos_ring.bottom - PIN;
    cell.add(pdk::METAL2, Rect::new(x - WIRE / 2, en_end - PIN / 2, x + WIRE / 2, y));
    cell.add(pdk::METAL2, Rect::centred(x, en_end, PIN, PIN));
    pin(&mut cell, pdk::METAL2, &net(nmos_device, 1), x, en_end, PIN);

    let gate_metal = pmos.gate_metal.mirror_y().translate(0, lift);
    let (x, y) = gate_metal.centre();
    let highest = pmos_pads.iter().map(|pad| pad.top).max().expect("columns drawn");
    let y = gate_via(&mut cell, gate_metal, x, y.max(highest + pdk::MN_B + pmos_pads[0].height() / 2));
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
    Gate { cell, channels }
}

/// The rhigh segments of a switch in series order from the gate's inner net to a port,
/// checked to share one size and to sit on the substrate net.
fn resistor_chain<'a>(circuit: &'a Circuit, start: &str, substrate: &str) -> Vec<&'a Device> {
    let segments: Vec<&Device> = circuit.devices.iter().filter(|device| device.kind == DeviceKind::Rhigh).collect();
    let mut chain: Vec<&Device> = Vec::new();
    let mut net = start.to_string();
    while !circuit.ports.contains(&net) {
        let next: Vec<&&Device> = segments
            .iter()
            .filter(|device| !chain.iter().any(|used| used.name == device.name))
            .filter(|device| device.terminals[0] == net || device.terminals[1] == net)
            .collect();
        assert!(next.len() == 1, "{}: net {net} joins {} unused resistor segments, not one", circuit.name, next.len());
        let device = *next[0];
        net = if device.terminals[0] == net { device.terminals[1].clone() } else { device.terminals[0].clone() };
        chain.push(device);
    }
    assert!(
        chain.len() == segments.len(),
        "{}: {} of its {} resistor segments are not in the series chain",
        circuit.name,
        segments.len() - chain.len(),
        segments.len()
    );
    for device in &chain {
        assert!(
            device.terminals[2] == substrate,
            "{}: segment {} has its substrate on {}, not {substrate}",
            circuit.name,
            device.name,
            device.terminals[2]
        );
        assert!(
            device.width == chain[0].width && device.length == chain[0].length,
            "{}: the resistor tile draws segments of one size",
            circuit.name
        );
    }
    chain
}

/// A switch with a series resistor: the tgate tile with its inner net unlabelled, and to its
/// right the rhigh block, whose first head takes the inner net and whose last head is the port.
/// The substrate under the block is tied through the NMOS's p+ ring.
pub fn switch(circuit: &Circuit) -> Cell {
    let gate = gate_tile(circuit);
    let [_, (inner, inner_x, inner_y)] = &gate.channels;
    assert!(!circuit.ports.contains(inner), "{}: the gate's inner net {inner} is a port", circuit.name);
    let substrate = circuit.device("nmos").terminals[3].clone();
    let chain = resistor_chain(circuit, inner, &substrate);
    let segment = chain[0];
    let end = chain[chain.len() - 1];
    let port = end.terminals[..2].iter().find(|net| circuit.ports.contains(net)).expect("chain ends on a port").clone();
    assert!(port != gate.channels[0].0, "{}: the resistor chain ends on the gate's own port {port}", circuit.name);
    let resistor = primitives::rhigh_series(segment.width, segment.length, chain.len() as u32);
    let mut cell = Cell::new(&circuit.name);
    cell.place(&gate.cell, 0, 0, false);

    // resistor block right of the gate, bottoms aligned
    let oxide = cell.bbox_of(&[pdk::THICK_GATE_OX]).expect("gate under thick oxide");
    let devices = cell
        .bbox_of(&[pdk::NWELL, pdk::PSD, pdk::ACTIV, pdk::GATPOLY, pdk::METAL1])
        .expect("gate drawn");
    let block = resistor.cell.bbox();
    let dx = devices.right + RESISTOR_CLEARANCE - block.left;
    let dy = cell.bbox().bottom - block.bottom;
    cell.place(&resistor.cell, dx, dy, false);
    assert!(oxide.right < block.left + dx, "{}: the resistor block overlaps the ThickGateOx", circuit.name);

    // inner net: Metal2 from the gate's column over to the first head
    let (first_x, first_y) = resistor.first.translate(dx, dy).centre();
    primitives::via_stack(&mut cell, first_x, first_y, 0, 1);
    cell.add(pdk::METAL2, Rect::new(inner_x - WIRE / 2, inner_y - WIRE / 2, first_x + WIRE / 2, inner_y + WIRE / 2));
    let (low, high) = (first_y.min(*inner_y), first_y.max(*inner_y));
    cell.add(pdk::METAL2, Rect::new(first_x - WIRE / 2, low - WIRE / 2, first_x + WIRE / 2, high + WIRE / 2));

    // port on the last head
    let (last_x, last_y) = resistor.last.translate(dx, dy).centre();
    primitives::via_stack(&mut cell, last_x, last_y, 0, 1);
    pin(&mut cell, pdk::METAL2, &port, last_x, last_y, WIRE);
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
        name if name.ends_with("_switch") && circuit.devices.iter().any(|device| device.kind == DeviceKind::Rhigh) => {
            switch(circuit)
        }
        name if name.ends_with("_switch") && circuit.devices.len() == 2 => tgate(circuit),
        other => panic!("leasizer draws no cell named {other}"),
    }
}
