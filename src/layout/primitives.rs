//! The tiler's primitives, drawn from the SG13G2 layout rules: the thick-oxide
//! MOS with fingers, taps, closed guard rings, via stacks and the MIM unit.
//! Each works in its own coordinates (a MOS has its Activ's lower-left corner
//! at the origin) and a cell places it.

use super::geometry::{Cell, Rect};
use crate::pdk::{self, Layer};

/// Cont on Activ to gate, drawn wider than Cnt.f.
pub const CONTACT_TO_GATE: i32 = 140;
/// Activ edge to the gate contacts below it, drawn wider than Cnt.e so that the
/// gate's Metal1 clears the source and drain strips by more than M1.b.
pub const GATE_CONTACT_GAP: i32 = 300;
/// Source and drain Metal1 strip width, wide enough to land a Via1 (V1.c).
pub const STRIP_WIDTH: i32 = 260;
/// Guard ring and tap band width: one contact and its Activ enclosure on both sides.
pub const RING_WIDTH: i32 = pdk::CNT_A + 2 * pdk::CNT_C;

#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Polarity {
    N,
    P,
}

/// Place cuts of a given size and space along a span, centred and on the grid.
/// Returns the low edge of each cut.
pub fn cuts_along(low: i32, high: i32, size: i32, space: i32) -> Vec<i32> {
    let span = high - low;
    if span < size {
        return Vec::new();
    }
    let count = (span + space) / (size + space);
    let used = count * size + (count - 1) * space;
    let start = low + ((span - used) / 2) / pdk::GRID * pdk::GRID;
    (0..count).map(|index| start + index * (size + space)).collect()
}

/// A square cut array filling a rectangle.
fn cut_array(cell: &mut Cell, layer: Layer, area: Rect, size: i32, space: i32) {
    for x in cuts_along(area.left, area.right, size, space) {
        for y in cuts_along(area.bottom, area.top, size, space) {
            cell.add(layer, Rect::new(x, y, x + size, y + size));
        }
    }
}

/// The thick-oxide MOS as drawn: shapes plus where the cell must connect.
pub struct Mos {
    pub cell: Cell,
    pub activ: Rect,
    /// Gate poly over Activ, one per finger.
    pub gates: Vec<Rect>,
    /// Metal1 of each source and drain column, left to right; even columns are sources.
    pub columns: Vec<Rect>,
    /// Metal1 over the gate contacts, under the Activ.
    pub gate_metal: Rect,
}

/// The least gate-to-gate pitch for a length.
pub fn min_pitch(length: i32) -> i32 {
    length + 2 * (CONTACT_TO_GATE + pdk::CNT_A / 2)
}

/// Draw a MOS of `fingers` gates, each `width` wide and `length` long, at a gate pitch of
/// at least min_pitch(length). The gates join in a poly bar below the Activ. A PMOS carries
/// its pSD; ThickGateOx and NWell are the cell's.
pub fn mos(polarity: Polarity, width: i32, length: i32, fingers: u32, pitch: i32) -> Mos {
    assert!(fingers >= 1, "a MOS has at least one finger");
    assert!(width >= pdk::CNT_A + 2 * pdk::CNT_C, "width {width} nm fits no contact");
    assert!(pitch >= min_pitch(length), "pitch {pitch} nm is under {} nm", min_pitch(length));
    assert!((pitch - length) % (2 * pdk::GRID) == 0, "pitch {pitch} nm leaves the gates off the grid");
    let fingers = fingers as i32;
    let contact_to_gate = (pitch - length) / 2 - pdk::CNT_A / 2;
    let mut cell = Cell::new("mos");

    // source and drain columns
    let column_x = |index: i32| pdk::CNT_C + pdk::CNT_A / 2 + index * pitch;
    let activ = Rect::new(0, 0, column_x(fingers) + pdk::CNT_A / 2 + pdk::CNT_C, width);
    cell.add(pdk::ACTIV, activ);
    let rows = cuts_along(pdk::CNT_C, width - pdk::CNT_C, pdk::CNT_A, pdk::CNT_B);
    let contacts_bottom = rows[0];
    let contacts_top = rows[rows.len() - 1] + pdk::CNT_A;
    let strip_height = (contacts_top - contacts_bottom + 2 * pdk::M1_C1).max(strip_min_height());
    let strip_centre = (contacts_bottom + contacts_top) / 2;
    let mut columns = Vec::new();
    for index in 0..=fingers {
        let x = column_x(index);
        for &y in &rows {
            cell.add(pdk::CONT, Rect::new(x - pdk::CNT_A / 2, y, x + pdk::CNT_A / 2, y + pdk::CNT_A));
        }
        let strip = Rect::new(
            x - STRIP_WIDTH / 2,
            strip_centre - strip_height / 2,
            x + STRIP_WIDTH / 2,
            strip_centre + strip_height / 2,
        );
        cell.add(pdk::METAL1, strip);
        columns.push(strip);
    }

    // gates and the poly bar with its contacts
    let contact_top = -GATE_CONTACT_GAP;
    let contact_bottom = contact_top - pdk::CNT_A;
    let bar_bottom = contact_bottom - pdk::CNT_D;
    let mut gates = Vec::new();
    let mut gate_contacts = Vec::new();
    for index in 0..fingers {
        let left = column_x(index) + pdk::CNT_A / 2 + contact_to_gate;
        let gate = Rect::new(left, 0, left + length, width);
        cell.add(pdk::GATPOLY, Rect::new(left, bar_bottom, left + length, width + pdk::GAT_C));
        let centre = left + length / 2;
        let contact = Rect::new(centre - pdk::CNT_A / 2, contact_bottom, centre + pdk::CNT_A / 2, contact_top);
        cell.add(pdk::CONT, contact);
        gates.push(gate);
        gate_contacts.push(contact);
    }
    let first = gate_contacts[0];
    let last = gate_contacts[gate_contacts.len() - 1];
    let bar = Rect::new(gates[0].left, bar_bottom, gates[gates.len() - 1].right, contact_top + pdk::CNT_D);
    cell.add(pdk::GATPOLY, bar);
    let gate_metal = Rect::new(
        first.left - GATE_METAL_MARGIN,
        first.bottom - GATE_METAL_MARGIN,
        last.right + GATE_METAL_MARGIN,
        last.top + GATE_METAL_MARGIN,
    );
    cell.add(pdk::METAL1, gate_metal);

    // implant
    if polarity == Polarity::P {
        let poly = cell.bbox_of(&[pdk::GATPOLY]).expect("gates drawn");
        cell.add(pdk::PSD, activ.grow(pdk::PSD_I1).union(&poly.grow(pdk::CNT_D)));
    }

    Mos { cell, activ, gates, columns, gate_metal }
}

/// Metal1 around a gate contact: wide enough for M1.d and for a Via1 with its endcap.
const GATE_METAL_MARGIN: i32 = 90;

/// A Metal1 strip over a single contact must still meet M1.d.
fn strip_min_height() -> i32 {
    let height = (pdk::M1_D as f64 / STRIP_WIDTH as f64).ceil() as i32;
    (height + 2 * pdk::GRID - 1) / (2 * pdk::GRID) * (2 * pdk::GRID)
}

/// A tap: Activ with a contact array and Metal1 over it. A substrate tap (p+ in PWell)
/// carries its pSD; a well tap (n+ in NWell) gets nSD from the kit's mask rule.
pub fn tap(cell: &mut Cell, polarity: Polarity, activ: Rect) {
    assert!(
        activ.width() >= RING_WIDTH && activ.height() >= RING_WIDTH,
        "tap {activ:?} fits no contact"
    );
    cell.add(pdk::ACTIV, activ);
    cell.add(pdk::METAL1, activ);
    cut_array(cell, pdk::CONT, activ.grow(-pdk::CNT_C), pdk::CNT_A, pdk::CNT_B);
    if polarity == Polarity::P {
        cell.add(pdk::PSD, activ.grow(pdk::PSD_C1));
    }
}

/// A closed guard ring of tap Activ, contacts and Metal1 around `inner`; returns its outer edge.
/// Polarity P is a p+ substrate ring, N an n+ ring for an NWell.
pub fn guard_ring(cell: &mut Cell, polarity: Polarity, inner: Rect) -> Rect {
    let outer = inner.grow(RING_WIDTH);
    let sides = [
        Rect::new(outer.left, outer.bottom, outer.right, inner.bottom),
        Rect::new(outer.left, inner.top, outer.right, outer.top),
        Rect::new(outer.left, inner.bottom, inner.left, inner.top),
        Rect::new(inner.right, inner.bottom, outer.right, inner.top),
    ];
    for side in sides {
        cell.add(pdk::ACTIV, side);
        cell.add(pdk::METAL1, side);
        if polarity == Polarity::P {
            cell.add(pdk::PSD, side.grow(pdk::PSD_C1));
        }
    }

    // contacts: full rows along bottom and top, the sides between them
    let centre_band = |low: i32| low + pdk::CNT_C;
    for y in [centre_band(outer.bottom), centre_band(inner.top)] {
        for x in cuts_along(outer.left + pdk::CNT_C, outer.right - pdk::CNT_C, pdk::CNT_A, pdk::CNT_B) {
            cell.add(pdk::CONT, Rect::new(x, y, x + pdk::CNT_A, y + pdk::CNT_A));
        }
    }
    let low = inner.bottom - pdk::CNT_C + pdk::CNT_B;
    let high = inner.top + pdk::CNT_C - pdk::CNT_B;
    for x in [centre_band(outer.left), centre_band(inner.right)] {
        for y in cuts_along(low, high, pdk::CNT_A, pdk::CNT_B) {
            cell.add(pdk::CONT, Rect::new(x, y, x + pdk::CNT_A, y + pdk::CNT_A));
        }
    }
    outer
}

/// Pad size of metal `level` (0 is Metal1, 5 is TopMetal1) in a via stack between `from` and `to`.
fn stack_pad(level: usize, from: usize, to: usize) -> i32 {
    let mut pad = if level == 0 {
        // Metal1: Via1 with its endcap, and M1.d
        (pdk::VN_A + 2 * pdk::V1_C1).max(square_side(pdk::M1_D))
    } else if level == 5 {
        (pdk::TV1_A + 2 * pdk::TV1_D).max(pdk::TM1_A)
    } else {
        (pdk::VN_A + 2 * pdk::VN_C1).max(square_side(pdk::MN_D))
    };
    if level == 4 && to == 5 {
        pad = pad.max(pdk::TV1_A + 2 * pdk::TV1_C);
    }
    assert!(level >= from && level <= to);
    pad
}

/// Side of the smallest even square on the grid with at least the given area.
fn square_side(area: i64) -> i32 {
    let side = (area as f64).sqrt().ceil() as i32;
    (side + 2 * pdk::GRID - 1) / (2 * pdk::GRID) * (2 * pdk::GRID)
}

/// A via stack centred on (x, y) from metal `from` up to metal `to` (indices into
/// pdk::METALS, 0 is Metal1 and 5 is TopMetal1). Returns each metal's pad.
pub fn via_stack(cell: &mut Cell, x: i32, y: i32, from: usize, to: usize) -> Vec<Rect> {
    assert!(from < to && to < pdk::METALS.len(), "no via stack from {from} to {to}");
    let mut pads = Vec::new();
    for level in from..=to {
        let side = stack_pad(level, from, to);
        let pad = Rect::centred(x, y, side, side);
        cell.add(pdk::METALS[level], pad);
        pads.push(pad);
    }
    for level in from..to {
        let size = if level == 4 { pdk::TV1_A } else { pdk::VN_A };
        cell.add(pdk::CUTS[level], Rect::centred(x, y, size, size));
    }
    pads
}

/// The MIM unit as drawn.
pub struct Mim {
    pub mim: Rect,
    /// Metal5 bottom plate.
    pub bottom: Rect,
    /// TopMetal1 over the TopVia1 array, inside the MIM.
    pub top: Rect,
}

/// A cap_cmim unit of MIM `width` by `length` with its lower-left corner at the origin:
/// Metal5 bottom plate, MIM, a TopVia1 array and the TopMetal1 top plate.
pub fn mim_unit(cell: &mut Cell, width: i32, length: i32) -> Mim {
    let mim = Rect::new(0, 0, width, length);
    let bottom = mim.grow(pdk::MIM_C);
    let top = mim.grow(-pdk::TOP_PLATE_INSET);
    assert!(
        top.width() >= pdk::TM1_A && top.height() >= pdk::TM1_A,
        "MIM {width} x {length} nm leaves no room for the TopMetal1 plate"
    );
    cell.add(pdk::METAL5, bottom);
    cell.add(pdk::MIM, mim);
    cell.add(pdk::TOP_METAL1, top);
    let vias = top.grow(-pdk::TV1_D);
    assert!(mim.enclosure_of(&vias) >= pdk::MIM_D);
    cut_array(cell, pdk::TOP_VIA1, vias, pdk::TV1_A, pdk::TV1_B);
    Mim { mim, bottom, top }
}

/// Poly beyond a resistor body at each end: the Rhi.d space, the contact and its Cnt.d enclosure.
pub const RHIGH_HEAD: i32 = pdk::RHI_D + pdk::CNT_A + pdk::CNT_D;
/// Space between the strips of a resistor block.
pub const RHIGH_SPACE: i32 = pdk::GAT_B;

/// A straight rhigh chain as drawn.
pub struct Rhigh {
    pub cell: Cell,
    /// PolyRes over each segment's body, first to last.
    pub bodies: Vec<Rect>,
    /// Metal1 over the chain's two free heads: the first strip's bottom and the last strip's other end.
    pub first: Rect,
    pub last: Rect,
}

/// Draw `segments` straight rhigh strips of `width` with bodies `length` long, side by side
/// from the origin, joined in series by Metal1 bars alternately at the top and the bottom.
/// Each strip is GatPoly with PolyRes exactly over its body and a contact in each head;
/// SalBlock covers the bodies of all strips, and pSD, nSD and EXTBlock enclose all the poly.
pub fn rhigh_series(width: i32, length: i32, segments: u32) -> Rhigh {
    assert!(segments >= 1, "a resistor has at least one segment");
    assert!(width >= pdk::RHI_A, "rhigh width {width} nm is under Rhi.a ({} nm)", pdk::RHI_A);
    assert!(length >= pdk::RHI_F, "rhigh body length {length} nm is under Rhi.f ({} nm)", pdk::RHI_F);
    assert!(width % (2 * pdk::GRID) == 0, "rhigh width {width} nm leaves its contacts off the grid");
    assert!(length % pdk::GRID == 0, "rhigh body length {length} nm is off the grid");
    let mut cell = Cell::new("rhigh");
    let pitch = width + RHIGH_SPACE;
    let pad = (pdk::CNT_A + 2 * pdk::M1_C1).max(square_side(pdk::M1_D));
    let bottom_contact = -pdk::RHI_D - pdk::CNT_A / 2;
    let top_contact = length + pdk::RHI_D + pdk::CNT_A / 2;

    // strips with their bodies and head contacts
    let mut bodies = Vec::new();
    let mut heads = Vec::new();
    for index in 0..segments as i32 {
        let left = index * pitch;
        let x = left + width / 2;
        cell.add(pdk::GATPOLY, Rect::new(left, -RHIGH_HEAD, left + width, length + RHIGH_HEAD));
        let body = Rect::new(left, 0, left + width, length);
        cell.add(pdk::POLYRES, body);
        bodies.push(body);
        let mut ends = Vec::new();
        for y in [bottom_contact, top_contact] {
            cell.add(pdk::CONT, Rect::centred(x, y, pdk::CNT_A, pdk::CNT_A));
            let metal = Rect::centred(x, y, pad, pad);
            cell.add(pdk::METAL1, metal);
            ends.push(metal);
        }
        heads.push(ends);
    }

    // series bars: strips 1 and 2 at the top, 2 and 3 at the bottom, and so on
    for index in 1..heads.len() {
        let end = if index % 2 == 1 { 1 } else { 0 };
        cell.add(pdk::METAL1, heads[index - 1][end].union(&heads[index][end]));
    }
    let last_end = if segments % 2 == 1 { 1 } else { 0 };

    // marking layers over the whole block
    let poly = cell.bbox_of(&[pdk::GATPOLY]).expect("strips drawn");
    let implant = poly.grow(pdk::RHI_C);
    cell.add(pdk::PSD, implant);
    cell.add(pdk::NSD, implant);
    cell.add(pdk::EXTBLOCK, poly.grow(pdk::RHI_E));
    cell.add(pdk::SALBLOCK, Rect::new(poly.left - pdk::SAL_C, 0, poly.right + pdk::SAL_C, length));

    let first = heads[0][0];
    let last = heads[heads.len() - 1][last_end];
    Rhigh { cell, bodies, first, last }
}
