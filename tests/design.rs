use std::path::Path;

use leasizer::design;

fn case(name: &str) -> String {
    std::fs::read_to_string(Path::new("tests/cases").join(name)).expect("case file")
}

/// The test design with one line replaced.
fn with(key: &str, value: &str) -> String {
    let text = case("design.toml");
    let mut found = false;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            if line.starts_with(&format!("{key} =")) {
                found = true;
                format!("{key} = {value}")
            } else {
                line.to_string()
            }
        })
        .collect();
    assert!(found, "no line {key} in the test design");
    lines.join("\n")
}

fn refused(text: &str, words: &str) {
    match design::parse(text, "case") {
        Ok(_) => panic!("design accepted, but it should be refused with '{words}'"),
        Err(error) => assert!(error.0.contains(words), "message '{}' does not say '{words}'", error.0),
    }
}

#[test]
fn reads_the_test_design() {
    let design = design::load(Path::new("tests/cases/design.toml")).unwrap();
    let tgate = design.tgate.as_ref().unwrap();
    assert_eq!(tgate.nmos_width, 2500);
    assert_eq!(tgate.nmos_length, 600);
    assert_eq!(tgate.pmos_width, 5000);
    assert_eq!(tgate.pmos_length, 400);
    assert!((design.cunit_capacitance - 250e-15).abs() < 1e-21);
    assert!(design.cunit.is_none());
}

#[test]
fn reads_the_default_design() {
    // the channel's switches are sized into design/sizes.toml, so the default design draws no plain gate
    let design = design::load(Path::new("design/channel.toml")).unwrap();
    assert!(design.tgate.is_none());
    assert!((design.cunit_capacitance - 125e-15).abs() < 1e-21);

    // the unit is drawn at the side in the sizes, 9.08 um for 125 fF
    let sizes = leasizer::sizing::Sizes::read(Path::new("design/sizes.toml")).unwrap();
    let unit = design.with_unit(sizes.cunit()).cunit.unwrap();
    assert_eq!((unit.width, unit.length), (9080, 9080));
}

#[test]
fn missing_file_fails() {
    let error = design::load(Path::new("tests/cases/no_such_design.toml")).unwrap_err();
    assert!(error.0.contains("cannot read design file"), "{}", error.0);
}

#[test]
fn garbled_file_fails() {
    let error = design::load(Path::new("tests/cases/design_garbled.toml")).unwrap_err();
    assert!(error.0.contains("is not valid"), "{}", error.0);
}

#[test]
fn missing_key_fails() {
    let text = case("design.toml").replace("pmos_length_um = 0.4\n", "");
    refused(&text, "pmos_length_um");
}

#[test]
fn unknown_key_fails() {
    refused(&format!("{}\nspare_um = 1.0\n", case("design.toml")), "spare_um");
}

#[test]
fn kit_not_on_this_machine_is_refused() {
    let error = design::load(Path::new("tests/cases/design_nokit.toml")).unwrap_err();
    assert!(error.0.contains("'nokit'") && error.0.contains("ihp-sg13g2 only"), "{}", error.0);
}

#[test]
fn gate_lengths_at_and_past_the_minimum() {
    assert!(design::parse(&with("nmos_length_um", "0.45"), "case").is_ok());
    refused(&with("nmos_length_um", "0.44"), "under the 3.3 V minimum of 0.45 um");
    assert!(design::parse(&with("pmos_length_um", "0.40"), "case").is_ok());
    refused(&with("pmos_length_um", "0.39"), "under the 3.3 V minimum of 0.4 um");
}

#[test]
fn widths_at_and_past_the_minimum() {
    assert!(design::parse(&with("nmos_width_um", "0.3"), "case").is_ok());
    refused(&with("nmos_width_um", "0.295"), "narrowest contacted device");
    refused(&with("pmos_width_um", "0.295"), "narrowest contacted device");
}

#[test]
fn off_grid_values_are_refused() {
    refused(&with("nmos_width_um", "1.002"), "not on the 5 nm step");
    refused(&with("nmos_length_um", "0.455"), "not on the 10 nm step");
    assert!(design::Cunit::new(9005, 9000).unwrap_err().contains("not on the 10 nm step"));
}

#[test]
fn values_that_are_no_length_are_refused() {
    refused(&with("nmos_width_um", "-1.0"), "is not a length");
    refused(&with("nmos_width_um", "0.0"), "is not a length");
    refused(&with("nmos_width_um", "nan"), "is not a length");
}

#[test]
fn unit_sides_at_and_past_the_minimum() {
    let side = design::CUNIT_MIN_SIDE;
    assert!(design::Cunit::new(side, 9000).is_ok());
    assert!(design::Cunit::new(side - 10, 9000).unwrap_err().contains("smallest unit"));
    assert!(design::Cunit::new(9000, side - 10).unwrap_err().contains("smallest unit"));
}

#[test]
fn unit_area_at_and_past_mim_g() {
    assert!(design::Cunit::new(75_000, 75_000).is_ok());
    assert!(design::Cunit::new(75_000, 75_020).unwrap_err().contains("outside MIM.f and MIM.g"));
}

#[test]
fn unit_targets_that_are_no_capacitance_are_refused() {
    refused(&with("capacitance_ff", "0"), "is not a capacitance");
    refused(&with("capacitance_ff", "-125"), "is not a capacitance");
    refused(&with("capacitance_ff", "nan"), "is not a capacitance");
    refused(&case("design.toml").replace("capacitance_ff = 250\n", ""), "capacitance_ff");

    // a unit drawn at a fixed size is no longer read
    let fixed = case("design.toml").replace("capacitance_ff = 250", "width_um = 9.0\nlength_um = 9.0");
    refused(&fixed, "width_um");
}
