use leasizer::check::rings;
use leasizer::layout::geometry::{Cell, Rect};
use leasizer::layout::primitives::{self, Polarity};
use leasizer::pdk;

fn min_gap(shapes: &[Rect]) -> f64 {
    let mut least = f64::INFINITY;
    for (index, a) in shapes.iter().enumerate() {
        for b in &shapes[index + 1..] {
            least = least.min(a.gap(b));
        }
    }
    least
}

#[test]
fn cuts_along_centres_and_spaces() {
    assert_eq!(primitives::cuts_along(0, 160, 160, 180), vec![0]);
    assert_eq!(primitives::cuts_along(0, 500, 160, 180), vec![0, 340]);
    assert_eq!(primitives::cuts_along(0, 520, 160, 180), vec![10, 350]);
    assert!(primitives::cuts_along(0, 155, 160, 180).is_empty());
    for cut in primitives::cuts_along(1000, 2435, 160, 180) {
        assert_eq!(cut % pdk::GRID, 0);
    }
}

#[test]
fn gate_length_equals_l() {
    for (polarity, length) in [(Polarity::N, 450), (Polarity::P, 400), (Polarity::N, 1230)] {
        let mos = primitives::mos(polarity, 1000, length, 1, primitives::min_pitch(length));
        let poly_over_activ: Vec<Rect> = mos
            .cell
            .on_layer(pdk::GATPOLY)
            .iter()
            .filter_map(|poly| poly.intersection(&mos.activ))
            .collect();
        assert_eq!(poly_over_activ.len(), 1);
        assert_eq!(poly_over_activ[0].width(), length);
        assert_eq!(poly_over_activ[0].height(), 1000);
        assert_eq!(mos.gates[0], poly_over_activ[0]);
    }
}

#[test]
fn fingers_give_gates_and_columns() {
    let length = 500;
    let pitch = primitives::min_pitch(length) + 100;
    let mos = primitives::mos(Polarity::N, 2000, length, 3, pitch);
    assert_eq!(mos.gates.len(), 3);
    assert_eq!(mos.columns.len(), 4);
    for pair in mos.gates.windows(2) {
        assert_eq!(pair[1].left - pair[0].left, pitch);
        assert!(pair[1].left - pair[0].right >= pdk::GAT_B);
    }
    assert!(mos.gates[0].left - mos.activ.left >= pdk::ACT_C);
    assert!(mos.activ.right - mos.gates[2].right >= pdk::ACT_C);
}

#[test]
fn contacts_meet_their_rules() {
    for polarity in [Polarity::N, Polarity::P] {
        for (width, fingers) in [(300, 1), (1000, 1), (2170, 2)] {
            let mos = primitives::mos(polarity, width, 450, fingers, primitives::min_pitch(450));
            let poly = mos.cell.on_layer(pdk::GATPOLY);
            let metal = mos.cell.on_layer(pdk::METAL1);
            let contacts = mos.cell.on_layer(pdk::CONT);
            assert!(min_gap(&contacts) >= pdk::CNT_B as f64);
            for contact in &contacts {
                assert_eq!((contact.width(), contact.height()), (pdk::CNT_A, pdk::CNT_A));
                assert!(metal.iter().any(|m| m.contains(contact)), "contact {contact:?} has no Metal1");
                if mos.activ.overlaps(contact) {
                    assert!(mos.activ.enclosure_of(contact) >= pdk::CNT_C);
                    for gate in &mos.gates {
                        assert!(contact.gap(gate) >= pdk::CNT_F as f64);
                    }
                } else {
                    assert!(contact.gap(&mos.activ) >= pdk::CNT_E as f64);
                    assert!(poly.iter().any(|p| p.enclosure_of(contact) >= pdk::CNT_D));
                }
            }
        }
    }
}

#[test]
fn metal1_meets_width_space_area_and_endcap() {
    for width in [300, 1000, 3000] {
        let mos = primitives::mos(Polarity::N, width, 450, 2, primitives::min_pitch(450));
        let mut metal = mos.columns.clone();
        metal.push(mos.gate_metal);
        for strip in &metal {
            assert!(strip.width().min(strip.height()) >= pdk::M1_A);
            assert!(strip.area() >= pdk::M1_D, "Metal1 {strip:?} under M1.d");
        }
        assert!(min_gap(&metal) >= pdk::M1_B as f64, "Metal1 space at width {width}");
        for contact in mos.cell.on_layer(pdk::CONT) {
            let strip = metal.iter().find(|m| m.contains(&contact)).unwrap();
            let vertical = (contact.bottom - strip.bottom).min(strip.top - contact.top);
            let horizontal = (contact.left - strip.left).min(strip.right - contact.right);
            assert!(vertical.max(horizontal) >= pdk::M1_C1, "no endcap over {contact:?}");
        }
    }
}

#[test]
fn poly_end_cap_and_pmos_implant() {
    let mos = primitives::mos(Polarity::P, 1000, 400, 2, primitives::min_pitch(400));
    let poly_top = mos.cell.bbox_of(&[pdk::GATPOLY]).unwrap().top;
    assert!(poly_top - mos.activ.top >= pdk::GAT_C);
    let implant = mos.cell.on_layer(pdk::PSD);
    assert_eq!(implant.len(), 1);
    for gate in &mos.gates {
        assert!(implant[0].enclosure_of(gate) >= pdk::PSD_I1);
    }
    assert!(implant[0].enclosure_of(&mos.activ) >= pdk::PSD_C);
    let nmos = primitives::mos(Polarity::N, 1000, 450, 1, primitives::min_pitch(450));
    assert!(nmos.cell.on_layer(pdk::PSD).is_empty());
}

#[test]
fn tap_encloses_its_contacts() {
    let mut cell = Cell::new("tap");
    let activ = Rect::new(0, 0, 1000, 300);
    primitives::tap(&mut cell, Polarity::P, activ);
    let contacts = cell.on_layer(pdk::CONT);
    assert_eq!(contacts.len(), 3);
    for contact in &contacts {
        assert!(activ.enclosure_of(contact) >= pdk::CNT_C);
    }
    assert!(cell.on_layer(pdk::PSD)[0].enclosure_of(&activ) >= pdk::PSD_C1);
    let mut well = Cell::new("well tap");
    primitives::tap(&mut well, Polarity::N, activ);
    assert!(well.on_layer(pdk::PSD).is_empty());
}

/// The ring closes around its centre on both Activ and Metal1.
fn ring_is_closed(cell: &Cell, outer: &Rect) -> bool {
    let (x, y) = outer.centre();
    [pdk::ACTIV, pdk::METAL1].iter().all(|layer| rings::enclosing(&cell.on_layer(*layer), x, y).is_some())
}

#[test]
fn guard_ring_is_closed_and_clear_inside() {
    let inner = Rect::new(0, 0, 3000, 5000);
    for polarity in [Polarity::P, Polarity::N] {
        let mut cell = Cell::new("ring");
        let outer = primitives::guard_ring(&mut cell, polarity, inner);
        assert_eq!(outer, inner.grow(primitives::RING_WIDTH));
        assert!(ring_is_closed(&cell, &outer));
        for activ in cell.on_layer(pdk::ACTIV) {
            assert!(!activ.overlaps(&inner));
        }
        let contacts = cell.on_layer(pdk::CONT);
        assert!(contacts.len() > 20);
        assert!(min_gap(&contacts) >= pdk::CNT_B as f64);
        let sides = cell.on_layer(pdk::ACTIV);
        for contact in &contacts {
            assert!(sides.iter().any(|side| side.enclosure_of(contact) >= pdk::CNT_C));
        }
        assert_eq!(cell.on_layer(pdk::PSD).is_empty(), polarity == Polarity::N);
    }
}

#[test]
fn opened_ring_is_seen_as_open() {
    let mut cell = Cell::new("ring");
    let outer = primitives::guard_ring(&mut cell, Polarity::P, Rect::new(0, 0, 2000, 2000));
    let left_side = cell.on_layer(pdk::ACTIV)[2];
    cell.shapes.retain(|shape| shape.rect != left_side);
    assert!(!ring_is_closed(&cell, &outer));
}

#[test]
fn via_stack_encloses_every_cut() {
    let mut cell = Cell::new("stack");
    let pads = primitives::via_stack(&mut cell, 0, 0, 0, 5);
    assert_eq!(pads.len(), 6);
    assert!(pads[0].area() >= pdk::M1_D);
    for pad in &pads[1..5] {
        assert!(pad.area() >= pdk::MN_D && pad.width() >= pdk::MN_A);
    }
    assert!(pads[5].width() >= pdk::TM1_A);
    for (level, cut_layer) in pdk::CUTS.iter().enumerate() {
        let cuts = cell.on_layer(*cut_layer);
        assert_eq!(cuts.len(), 1, "one cut on level {level}");
        let (below, above) = (pads[level].enclosure_of(&cuts[0]), pads[level + 1].enclosure_of(&cuts[0]));
        if level == 4 {
            assert_eq!(cuts[0].width(), pdk::TV1_A);
            assert!(below >= pdk::TV1_C && above >= pdk::TV1_D);
        } else {
            assert_eq!(cuts[0].width(), pdk::VN_A);
            assert!(below >= pdk::V1_C1.max(pdk::VN_C1) && above >= pdk::VN_C1);
        }
    }
}

#[test]
fn partial_via_stack_draws_only_its_levels() {
    let mut cell = Cell::new("stack");
    let pads = primitives::via_stack(&mut cell, 1000, 500, 0, 1);
    assert_eq!(pads.len(), 2);
    assert_eq!(cell.on_layer(pdk::VIA1).len(), 1);
    assert!(cell.on_layer(pdk::VIA2).is_empty());
    assert!(cell.on_layer(pdk::METAL3).is_empty());
}

#[test]
fn mim_unit_meets_its_enclosures() {
    let mut cell = Cell::new("unit");
    let unit = primitives::mim_unit(&mut cell, 9000, 12500);
    assert_eq!(unit.mim, Rect::new(0, 0, 9000, 12500));
    assert_eq!(unit.bottom.enclosure_of(&unit.mim), pdk::MIM_C);
    assert!(unit.mim.enclosure_of(&unit.top) >= pdk::MIM_E);
    let vias = cell.on_layer(pdk::TOP_VIA1);
    assert!(vias.len() >= 4);
    assert!(min_gap(&vias) >= pdk::TV1_B as f64);
    for via in &vias {
        assert_eq!(via.width(), pdk::TV1_A);
        assert!(unit.mim.enclosure_of(via) >= pdk::MIM_D);
        assert!(unit.top.enclosure_of(via) >= pdk::TV1_D);
        assert!(unit.bottom.enclosure_of(via) >= pdk::TV1_C);
    }
}

#[test]
fn rhigh_chain_ends_on_free_heads() {
    for segments in 1..=4 {
        let resistor = primitives::rhigh_series(500, 2000, segments);
        assert_eq!(resistor.bodies.len(), segments as usize);
        // Metal1 shapes either overlap, as a bar over its pads does, or keep M1.b
        let metal = resistor.cell.on_layer(pdk::METAL1);
        for (index, a) in metal.iter().enumerate() {
            for b in &metal[index + 1..] {
                assert!(a.overlaps(b) || a.gap(b) >= pdk::M1_B as f64, "{a:?} and {b:?}");
            }
        }
        for pad in [resistor.first, resistor.last] {
            assert!(pad.area() >= pdk::M1_D);
        }
        // an odd chain ends at the top, an even one at the bottom
        assert!(resistor.first.top < resistor.bodies[0].bottom);
        let last_body = resistor.bodies[segments as usize - 1];
        if segments % 2 == 1 {
            assert!(resistor.last.bottom > last_body.top);
        } else {
            assert!(resistor.last.top < last_body.bottom);
        }
    }
}
