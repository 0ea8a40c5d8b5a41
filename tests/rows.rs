//! The op-amp's rows: the floorplan's reading, the row generator's geometry, and the
//! matched-group check on the drawn rows and on broken ones.

use std::path::{Path, PathBuf};

use leasizer::check::{self, centroid};
use leasizer::layout::floorplan::{self, Floorplan, RowPlan};
use leasizer::layout::geometry::Cell;
use leasizer::layout::{gds, primitives, rows};
use leasizer::netlist::{self, Circuit};
use leasizer::{pdk, sizing};

fn opamp() -> Circuit {
    netlist::opamp(&sizing::Sizes::read(Path::new("design/sizes.toml")).unwrap()).unwrap()
}

fn plan() -> Floorplan {
    floorplan::load(Path::new("design/opamp_floorplan.toml"), &opamp()).unwrap()
}

fn row(name: &str) -> (Circuit, RowPlan) {
    let plan = plan().rows.into_iter().find(|row| row.name == name).unwrap();
    (netlist::opamp_row(&opamp(), &plan), plan)
}

/// A row's fingers from a pattern in its own letters, A and B for the first two devices.
fn fingers(pattern: &str, a: &str, b: &str) -> Vec<Option<String>> {
    pattern
        .chars()
        .filter(|c| !c.is_whitespace())
        .map(|c| match c {
            'D' => None,
            'A' => Some(a.to_string()),
            'B' => Some(b.to_string()),
            other => panic!("letter {other}"),
        })
        .collect()
}

fn findings(circuit: &Circuit, matched: &[Vec<String>], cell: &Cell) -> Vec<String> {
    centroid::check(circuit, matched, cell).into_iter().map(|finding| finding.to_string()).collect()
}

fn scratch(name: &str) -> PathBuf {
    let folder = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    std::fs::create_dir_all(&folder).unwrap();
    folder
}

#[test]
fn every_drawn_row_passes_both_checks() {
    let opamp = opamp();
    let plan = plan();
    assert_eq!(plan.rows.len(), 19);
    let folder = scratch("rows_drawn");
    for row in &plan.rows {
        let circuit = netlist::opamp_row(&opamp, row);
        let cell = rows::draw(&circuit, &row.fingers, row.ring).cell;
        gds::write(&cell, &folder.join(format!("{}.gds", circuit.name))).unwrap();
        assert_eq!(check::cell(&circuit, &row.matched, &folder), Vec::new(), "{}", circuit.name);
        // the check reads every finger of the row from the GDS, dummies too
        let read = centroid::fingers(&gds::read(&folder.join(format!("{}.gds", circuit.name)), &circuit.name).unwrap()).unwrap();
        assert_eq!(read.len(), row.fingers.len(), "{}", circuit.name);
    }
}

#[test]
fn every_op_amp_device_is_in_one_row_and_the_matched_groups_are_the_issue_s() {
    let plan = plan();
    let mut groups: Vec<Vec<String>> = plan.rows.iter().flat_map(|row| row.matched.clone()).collect();
    groups.sort();
    let expected = [
        vec!["n1", "n2"],
        vec!["na", "nb"],
        vec!["nca", "ncb"],
        vec!["nda", "ndb"],
        vec!["p1", "p2"],
        vec!["pa", "pb"],
        vec!["pca", "pcb"],
    ];
    let expected: Vec<Vec<String>> = expected.iter().map(|group| group.iter().map(|name| name.to_string()).collect()).collect();
    assert_eq!(groups, expected);
    let placed: usize = plan.rows.iter().map(|row| row.devices().len()).sum();
    assert_eq!(placed, 44, "every MOS device of the op-amp once");
    for row in plan.rows.iter().filter(|row| row.ring) {
        assert_eq!(row.devices().len(), 1);
    }
}

/// The one finding of the pin row drawn in another order, in p1 (A) and p2 (B).
fn pin_row_finding(pattern: &str) -> String {
    let (circuit, plan) = row("pin");
    let cell = rows::draw(&circuit, &fingers(pattern, "p1", "p2"), false).cell;
    let found = findings(&circuit, &plan.matched, &cell);
    assert_eq!(found.len(), 1, "{found:?}");
    found[0].clone()
}

#[test]
fn abab_order_fails_with_the_centroids_a_pitch_apart() {
    let found = pin_row_finding(&format!("D {} D", "ABAB ".repeat(8)));
    assert!(found.contains("matched group p1, p2: the centroid of p2 lies"), "{found}");
    // ABAB with a shared source: every finger one pitch on, 2440 nm at 2 um
    assert!(found.contains("(2440.0, 0.0) nm"), "{found}");
}

#[test]
fn one_swapped_finger_pair_fails() {
    let found = pin_row_finding(&format!("D BABA {} D", "ABBA ".repeat(7)));
    assert!(found.contains("the centroid of p2 lies"), "{found}");
}

/// The nmirror row with one finger's poly moved along the row by `shift` nm: the first
/// gate of na, or the first of nb.
fn mirror_shifted(device: &str, shift: i32) -> Vec<String> {
    let (circuit, plan) = row("nmirror");
    let drawn = rows::draw(&circuit, &plan.fingers, false);
    let target = drawn.fingers.iter().find(|finger| finger.device.as_deref() == Some(device)).unwrap().gate;
    let mut cell = drawn.cell;
    let mut moved = 0;
    for shape in cell.shapes.iter_mut().filter(|shape| shape.layer == pdk::GATPOLY) {
        if shape.rect.left == target.left && shape.rect.right == target.right {
            shape.rect = shape.rect.translate(shift, 0);
            moved += 1;
        }
    }
    assert_eq!(moved, 1);
    findings(&circuit, &plan.matched, &cell)
}

#[test]
fn a_centroid_10_nm_off_passes_and_12_5_nm_off_fails_whichever_device_moves() {
    // two fingers a device: a gate moved 20 nm moves its device's centroid 10 nm
    assert_eq!(mirror_shifted("na", 20), Vec::<String>::new());
    assert_eq!(mirror_shifted("nb", -20), Vec::<String>::new());
    for (device, shift, words) in [("na", 25, "(-12.5, 0.0) nm"), ("nb", 25, "(12.5, 0.0) nm"), ("na", -25, "(12.5, 0.0) nm")] {
        let found = mirror_shifted(device, shift);
        assert_eq!(found.len(), 1, "{device} {shift}: {found:?}");
        assert!(found[0].contains(words) && found[0].contains("more than 10 nm"), "{}", found[0]);
    }
}

#[test]
fn a_missing_finger_or_a_drain_that_reaches_no_pin_fails() {
    let (circuit, plan) = row("nmirror");
    let drawn = rows::draw(&circuit, &plan.fingers, false);

    // one gate of nb gone: its sides run together
    let gate = drawn.fingers.iter().find(|finger| finger.device.as_deref() == Some("nb")).unwrap().gate;
    let mut cell = drawn.cell.clone();
    cell.shapes.retain(|shape| !(shape.layer == pdk::GATPOLY && shape.rect.left == gate.left));
    assert!(!findings(&circuit, &plan.matched, &cell).is_empty());

    // every Via1 gone: no side or gate reaches a pin
    let mut cell = drawn.cell.clone();
    cell.shapes.retain(|shape| shape.layer != pdk::VIA1);
    let found = findings(&circuit, &plan.matched, &cell);
    assert!(found.iter().any(|finding| finding.contains("reaches no pin")), "{found:?}");
}

#[test]
fn two_pins_on_one_net_fail() {
    let (circuit, plan) = row("nmirror");
    let mut cell = rows::draw(&circuit, &plan.fingers, false).cell;
    let label = cell.labels.iter().find(|label| label.text == "n1a").unwrap().clone();
    cell.label(label.layer, "n1b", label.x, label.y);
    let found = findings(&circuit, &plan.matched, &cell);
    assert!(found.iter().any(|finding| finding.contains("pins n1a and n1b are joined")), "{found:?}");
}

#[test]
fn garbled_or_missing_gds_fails_the_row_check() {
    let (circuit, plan) = row("pin");
    let folder = scratch("rows_garbled");
    let path = folder.join(format!("{}.gds", circuit.name));
    gds::write(&rows::draw(&circuit, &plan.fingers, false).cell, &path).unwrap();
    let bytes = std::fs::read(&path).unwrap();
    std::fs::write(&path, &bytes[..bytes.len() / 2]).unwrap();
    assert_eq!(check::cell(&circuit, &plan.matched, &folder).len(), 1);
    std::fs::remove_file(&path).unwrap();
    let found = check::cell(&circuit, &plan.matched, &folder);
    assert_eq!(found.len(), 1);
    assert!(found[0].message.contains("cannot read GDS"), "{}", found[0]);
}

#[test]
fn the_input_pair_row_matches_the_hand_figures() {
    // pitch at 2 um: the gate, two Cnt.f-wide gaps of 140 nm and a contact
    assert_eq!(rows::pitch(2000), 2000 + 2 * 140 + 160);
    // at 0.4 um the stubs between the gate pads set it: 340 nm pads, 260 nm stubs and M1.b
    assert_eq!(rows::pitch(400), 960);
    let (circuit, plan) = row("pin");
    let drawn = rows::draw(&circuit, &plan.fingers, false);
    let activ = drawn.cell.on_layer(pdk::ACTIV);
    // the 32 fingers share one Activ, each dummy has its own, and the n+ tap band
    assert_eq!(activ.len(), 4);
    let middle = activ.iter().find(|rect| rect.height() == 149_920 / 16 && rect.width() > 50_000).unwrap();
    assert_eq!(middle.width(), 32 * 2440 + 2 * 150);
    assert_eq!(middle.height(), 149_920 / 16);
}

#[test]
fn dummies_are_off_on_the_rail_and_each_net_has_one_track_on_the_grid() {
    let plan = plan();
    let opamp = opamp();
    for row in &plan.rows {
        let circuit = netlist::opamp_row(&opamp, row);
        let drawn = rows::draw(&circuit, &row.fingers, row.ring);
        let rail = circuit.ports.last().unwrap();
        let read = centroid::fingers(&drawn.cell).unwrap();
        let dummies: Vec<_> = read.iter().filter(|finger| finger.gate_net == *rail && finger.sides.iter().all(|side| side == rail)).collect();
        assert_eq!(dummies.len(), 2, "{}", circuit.name);
        assert_eq!(drawn.tracks.len(), circuit.ports.len(), "{}", circuit.name);
        for port in &circuit.ports {
            let labels = drawn.cell.labels.iter().filter(|label| &label.text == port).count();
            assert_eq!(labels, 1, "{}: {port}", circuit.name);
        }
        for (net, y) in &drawn.tracks {
            assert_eq!(y % rows::TRACK_PITCH, 0, "{}: track of {net} off the grid", circuit.name);
        }
        for gate in read.iter().map(|finger| finger.gate) {
            assert!(gate.height() <= sizing::FINGER_MAX_NM, "{}", circuit.name);
        }
    }
}

#[test]
fn output_rows_sit_alone_in_closed_rings() {
    for name in ["nout", "pout"] {
        let (circuit, plan) = row(name);
        let drawn = rows::draw(&circuit, &plan.fingers, plan.ring);
        let ring = drawn.ring.expect("a ringed row");
        // every Activ but the ring's four sides lies inside it
        let inside = drawn.cell.on_layer(pdk::ACTIV).iter().filter(|activ| ring.grow(-primitives::RING_WIDTH).contains(activ)).count();
        assert_eq!(inside, drawn.cell.on_layer(pdk::ACTIV).len() - 4, "{name}");
        assert_eq!(leasizer::check::rings::check(&circuit, &drawn.cell), Vec::new(), "{name}");
    }
}

const FLOORPLAN_ROW: &str = "[[row]]\nname = \"nmirror\"\ndevices = { A = \"na\", B = \"nb\" }\n";

/// The default floorplan with its nmirror row replaced.
fn with_mirror_row(row: &str) -> String {
    let text = std::fs::read_to_string("design/opamp_floorplan.toml").unwrap();
    let start = text.find(FLOORPLAN_ROW).unwrap();
    let end = start + text[start..].find("\n\n").unwrap();
    format!("{}{row}{}", &text[..start], &text[end..])
}

#[test]
fn floorplans_that_break_the_plan_are_refused() {
    let opamp = opamp();
    let refused = |text: &str, words: &str| {
        let error = floorplan::parse(text, "case", &opamp).unwrap_err();
        assert!(error.contains(words), "'{error}' does not say '{words}'");
    };
    let ok = with_mirror_row(&format!("{FLOORPLAN_ROW}pattern = \"D ABBA D\"\nmatched = [[\"na\", \"nb\"]]"));
    assert!(floorplan::parse(&ok, "case", &opamp).is_ok());
    refused(&with_mirror_row(&format!("{FLOORPLAN_ROW}pattern = \"D ABBAA D\"\nmatched = [[\"na\", \"nb\"]]")), "gives na 3 fingers, and the sizes 2");
    refused(&with_mirror_row(&format!("{FLOORPLAN_ROW}pattern = \"D ABXBA D\"\nmatched = [[\"na\", \"nb\"]]")), "letter X names no device");
    refused(&with_mirror_row(&format!("{FLOORPLAN_ROW}pattern = \"ABBA D\"\nmatched = [[\"na\", \"nb\"]]")), "no dummy finger at one of its ends");
    refused(&with_mirror_row(&format!("{FLOORPLAN_ROW}pattern = \"D AB D BA D\"\nmatched = [[\"na\", \"nb\"]]")), "dummy finger between its ends");
    refused(&with_mirror_row(&format!("{FLOORPLAN_ROW}pattern = \"D ABBA D\"")), "needs the row's reason in 'alone'");
    refused(
        &with_mirror_row("[[row]]\nname = \"nmirror\"\ndevices = { A = \"na\", B = \"nca\" }\npattern = \"D ABBA D\"\nalone = \"case\""),
        "is not of",
    );
    refused(&with_mirror_row(&format!("{FLOORPLAN_ROW}pattern = \"D ABBA D\"\nmatched = [[\"na\", \"nb\"]]\nring = true")), "alone in it");
    // a device left out, one placed twice, a ringed device out of its ring
    refused(&with_mirror_row("[[row]]\nname = \"nmirror\"\ndevices = { A = \"na\" }\npattern = \"D AA D\"\nalone = \"case\""), "places no row for op-amp device nb");
    refused(&with_mirror_row(&format!("{FLOORPLAN_ROW}pattern = \"D ABBA D\"\nmatched = [[\"na\", \"nb\"]]\n\n{FLOORPLAN_ROW}pattern = \"D ABBA D\"\nmatched = [[\"na\", \"nb\"]]")), "is in rows nmirror and nmirror");
    let text = std::fs::read_to_string("design/opamp_floorplan.toml").unwrap();
    refused(&text.replacen("ring = true\n", "", 1), "marked for a guard ring");
    refused("[[row]]\nname = ", "is not valid");
    assert!(floorplan::load(Path::new("tests/cases/no_such_floorplan.toml"), &opamp).unwrap_err().contains("cannot read floorplan"));
}
