use std::path::{Path, PathBuf};

use leasizer::layout::geometry::{Cell, Rect};
use leasizer::layout::{cells, gds};
use leasizer::netlist::DeviceKind;
use leasizer::sizing::switches::{Gate, Resistor, Switch};
use leasizer::{design, netlist, pdk, sizing};

fn default_cells() -> Vec<(netlist::Circuit, Cell)> {
    let sizes = sizing::Sizes::read(Path::new("design/sizes.toml")).unwrap();
    let design = design::load(Path::new("design/channel.toml")).unwrap().with_unit(sizes.cunit());
    netlist::cells(&design)
        .into_iter()
        .chain(netlist::switches(&sizes))
        .map(|circuit| {
            let cell = cells::draw(&circuit);
            (circuit, cell)
        })
        .collect()
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR"));
    folder.join(name)
}

#[test]
fn every_port_is_one_label_on_covered_metal() {
    for (circuit, cell) in default_cells() {
        for port in &circuit.ports {
            let labels: Vec<_> = cell.labels.iter().filter(|label| &label.text == port).collect();
            assert_eq!(labels.len(), 1, "{}: port {port}", circuit.name);
            let label = labels[0];
            assert_eq!(label.layer.datatype, 2, "{}: {port} is not on a pin layer", circuit.name);
            let drawing = pdk::Layer { number: label.layer.number, datatype: 0 };
            let pin = cell
                .on_layer(label.layer)
                .into_iter()
                .find(|r| r.left <= label.x && label.x <= r.right && r.bottom <= label.y && label.y <= r.top)
                .unwrap_or_else(|| panic!("{}: {port} has no pin shape", circuit.name));
            assert!(
                cell.on_layer(drawing).iter().any(|metal| metal.contains(&pin)),
                "{}: pin {port} is not covered by drawn metal",
                circuit.name
            );
        }
        assert_eq!(cell.labels.len(), circuit.ports.len(), "{}: labels that are no port", circuit.name);
    }
}

#[test]
fn tgate_wells_and_oxide_meet_their_rules() {
    let (_, cell) = default_cells().into_iter().find(|(circuit, _)| circuit.name == "feedback_switch").unwrap();
    let wells = cell.on_layer(pdk::NWELL);
    assert_eq!(wells.len(), 1);
    let well = wells[0];
    let implant = cell.bbox_of(&[pdk::PSD]).unwrap();
    let oxide = cell.on_layer(pdk::THICK_GATE_OX);
    assert_eq!(oxide.len(), 1);
    for activ in cell.on_layer(pdk::ACTIV) {
        assert!(oxide[0].enclosure_of(&activ) >= pdk::TGO_A);
        if well.overlaps(&activ) {
            // n+ ring and PMOS, both inside thick oxide
            assert!(well.enclosure_of(&activ) >= pdk::NW_E1.max(pdk::NW_C1));
        } else {
            // p+ ring and NMOS
            assert!(well.gap(&activ) >= pdk::NW_F1.max(pdk::NW_D1) as f64);
            assert!(implant.overlaps(&activ));
        }
    }
    assert!(oxide[0].width() >= pdk::TGO_F);
}

#[test]
fn gds_round_trip_keeps_every_shape() {
    for (circuit, cell) in default_cells() {
        let path = scratch(&format!("{}.gds", circuit.name));
        gds::write(&cell, &path).unwrap();
        let back = gds::read(&path, &circuit.name).unwrap();
        assert_eq!(back.shapes, cell.shapes);
        assert_eq!(back.labels, cell.labels);
    }
}

/// A line per cell and per drawn layer: name, layer (all for the cell) and the width and height of its bounding box.
fn extents(name: &str, cell: &Cell) -> Vec<String> {
    let mut layers: Vec<pdk::Layer> = cell.shapes.iter().map(|shape| shape.layer).collect();
    layers.sort();
    layers.dedup();
    let mut lines = vec![format!("{name} all {} {}", cell.bbox().width(), cell.bbox().height())];
    for layer in layers {
        let bbox = cell.bbox_of(&[layer]).unwrap();
        lines.push(format!("{name} {}/{} {} {}", layer.number, layer.datatype, bbox.width(), bbox.height()));
    }
    lines
}

#[test]
fn drawn_extents_match_the_committed_ones() {
    let drawn: Vec<String> = default_cells().iter().flat_map(|(circuit, cell)| extents(&circuit.name, cell)).collect();
    let text = std::fs::read_to_string("tests/cases/cell_extents.txt").expect("tests/cases/cell_extents.txt");
    let committed: Vec<&str> = text.lines().filter(|line| !line.starts_with('#') && !line.trim().is_empty()).collect();
    assert!(!committed.is_empty(), "tests/cases/cell_extents.txt holds no extents");
    assert!(committed == drawn, "drawn extents differ from the committed ones; drawn:\n{}", drawn.join("\n"));
}

#[test]
fn gds_is_the_same_on_every_write() {
    let (circuit, cell) = default_cells().remove(0);
    let first = scratch("first.gds");
    let second = scratch("second.gds");
    gds::write(&cell, &first).unwrap();
    gds::write(&cell, &second).unwrap();
    assert_eq!(std::fs::read(first).unwrap(), std::fs::read(second).unwrap(), "{}", circuit.name);
}

#[test]
fn garbled_or_missing_gds_fails() {
    let (circuit, cell) = default_cells().remove(0);
    let path = scratch("cut.gds");
    gds::write(&cell, &path).unwrap();
    let bytes = std::fs::read(&path).unwrap();
    std::fs::write(&path, &bytes[..bytes.len() / 2]).unwrap();
    assert!(gds::read(&path, &circuit.name).is_err());
    assert!(gds::read(&scratch("never_written.gds"), &circuit.name).is_err());
    gds::write(&cell, &path).unwrap();
    assert!(gds::read(&path, "no_such_cell").is_err());
}

#[test]
fn unit_pins_sit_on_their_plates() {
    let (_, cell) = default_cells().into_iter().find(|(circuit, _)| circuit.name == "cunit").unwrap();
    let mim = cell.on_layer(pdk::MIM)[0];
    let bottom = cell.labels.iter().find(|label| label.text == "bottom").unwrap();
    assert_eq!(bottom.layer, pdk::pin_layer(pdk::METAL5));
    // Magic sees Metal5 under the MIM as the capacitor, so the bottom pin must lie outside it
    let pin = cell.on_layer(pdk::pin_layer(pdk::METAL5))[0];
    assert!(!pin.overlaps(&mim));
    let top = cell.labels.iter().find(|label| label.text == "top").unwrap();
    assert_eq!(top.layer, pdk::pin_layer(pdk::TOP_METAL1));
    assert!(Rect::new(top.x - 1, top.y - 1, top.x + 1, top.y + 1).overlaps(&mim));
}

fn resistor_switches() -> Vec<(netlist::Circuit, Cell)> {
    let switches: Vec<_> = default_cells()
        .into_iter()
        .filter(|(circuit, _)| circuit.devices.iter().any(|device| device.kind == DeviceKind::Rhigh))
        .collect();
    assert_eq!(switches.len(), 2, "reset_switch and sample_switch carry resistors");
    switches
}

fn narrow_switch(width: i32) -> netlist::Circuit {
    let gate = Gate { nmos_width: 300, nmos_length: 450, pmos_width: 300, pmos_length: 400 };
    let resistor = Resistor { width, segment_length: 5000, segments: 3 };
    netlist::switch("narrow_switch", &Switch { gate, resistor: Some(resistor) })
}

#[test]
fn polyres_is_one_strip_per_segment_of_its_length() {
    for (circuit, cell) in resistor_switches() {
        let segments: Vec<_> = circuit.devices.iter().filter(|device| device.kind == DeviceKind::Rhigh).collect();
        let strips = cell.on_layer(pdk::POLYRES);
        assert_eq!(strips.len(), segments.len(), "{}", circuit.name);
        for (strip, segment) in strips.iter().zip(&segments) {
            assert_eq!(strip.height(), segment.length, "{}: body of {}", circuit.name, segment.name);
            assert_eq!(strip.width(), segment.width, "{}: width of {}", circuit.name, segment.name);
        }
        for (index, strip) in strips.iter().enumerate() {
            for other in &strips[index + 1..] {
                let gap = strip.gap(other);
                assert!(gap >= pdk::GAT_B as f64, "{}: strips {strip:?} and {other:?} merge", circuit.name);
            }
        }
    }
}

#[test]
fn salblock_to_contact_is_exactly_rhi_d() {
    for (circuit, cell) in resistor_switches() {
        let salblock = cell.on_layer(pdk::SALBLOCK);
        assert_eq!(salblock.len(), 1, "{}", circuit.name);
        let salblock = salblock[0];
        let contacts = cell.on_layer(pdk::CONT);
        for strip in cell.on_layer(pdk::POLYRES) {
            assert!(salblock.contains(&strip));
            let along = (salblock.bottom, salblock.top);
            assert_eq!(along, (strip.bottom, strip.top), "{}: SalBlock is not the body", circuit.name);
            let heads: Vec<_> =
                contacts.iter().filter(|contact| contact.left >= strip.left && contact.right <= strip.right).collect();
            assert_eq!(heads.len(), 2, "{}: strip {strip:?} has {} contacts", circuit.name, heads.len());
            let below = heads.iter().find(|contact| contact.top <= salblock.bottom).expect("bottom head contact");
            let above = heads.iter().find(|contact| contact.bottom >= salblock.top).expect("top head contact");
            assert_eq!(salblock.bottom - below.top, pdk::RHI_D, "{}: bottom head of {strip:?}", circuit.name);
            assert_eq!(above.bottom - salblock.top, pdk::RHI_D, "{}: top head of {strip:?}", circuit.name);
        }
    }
}

#[test]
fn inner_net_has_no_label() {
    for (circuit, cell) in resistor_switches() {
        assert!(!circuit.ports.contains(&"mid".to_string()));
        assert!(cell.labels.iter().all(|label| label.text != "mid"), "{}: mid is labelled", circuit.name);
    }
}

#[test]
fn resistor_marking_layers_enclose_the_poly() {
    for (circuit, cell) in resistor_switches() {
        let strips = cell.on_layer(pdk::POLYRES);
        let poly: Vec<Rect> = cell
            .on_layer(pdk::GATPOLY)
            .into_iter()
            .filter(|poly| strips.iter().any(|strip| poly.contains(strip)))
            .collect();
        assert_eq!(poly.len(), strips.len(), "{}", circuit.name);
        let implant = cell.on_layer(pdk::NSD);
        assert_eq!(implant.len(), 1, "{}", circuit.name);
        assert!(cell.on_layer(pdk::PSD).contains(&implant[0]), "{}: pSD and nSD differ", circuit.name);
        let block = cell.on_layer(pdk::EXTBLOCK)[0];
        for strip in &poly {
            assert!(implant[0].enclosure_of(strip) >= pdk::RHI_C, "{}", circuit.name);
            assert!(block.enclosure_of(strip) >= pdk::RHI_E, "{}", circuit.name);
        }

        // the gate tile's own pSD and oxide stay clear of the block
        let oxide = cell.on_layer(pdk::THICK_GATE_OX)[0];
        assert!(!oxide.overlaps(&block), "{}", circuit.name);
        for region in cell.on_layer(pdk::PSD).iter().filter(|region| **region != implant[0]) {
            assert!(region.gap(&block) >= pdk::EXTB_C as f64, "{}: pSD {region:?} near the block", circuit.name);
        }
    }
}

#[test]
#[should_panic(expected = "under Rhi.a")]
fn resistor_narrower_than_rhi_a_is_refused() {
    cells::draw(&narrow_switch(pdk::RHI_A - 100));
}

#[test]
#[should_panic(expected = "net r2 joins 0 unused resistor segments")]
fn broken_resistor_chain_is_refused() {
    let mut circuit = narrow_switch(pdk::RHI_A);
    let cut = circuit.devices.iter_mut().find(|device| device.name == "r3").unwrap();
    cut.terminals = vec!["x1".into(), "b".into(), "vss".into()];
    cells::draw(&circuit);
}

#[test]
#[should_panic(expected = "1 of its 4 resistor segments are not in the series chain")]
fn resistor_segment_off_the_chain_is_refused() {
    let mut circuit = narrow_switch(pdk::RHI_A);
    let mut stray = circuit.device("r3").clone();
    stray.name = "r4".into();
    stray.terminals = vec!["x1".into(), "x2".into(), "vss".into()];
    circuit.devices.push(stray);
    cells::draw(&circuit);
}

#[test]
#[should_panic(expected = "substrate on vdd")]
fn resistor_off_the_substrate_is_refused() {
    let mut circuit = narrow_switch(pdk::RHI_A);
    circuit.devices.iter_mut().find(|device| device.name == "r2").unwrap().terminals[2] = "vdd".into();
    cells::draw(&circuit);
}
