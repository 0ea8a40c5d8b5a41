//! The committed unit capacitor in ngspice at tt against the closed form of the
//! kit's area and edge terms, within 0.1 %.

use std::path::{Path, PathBuf};

use leasizer::gmid::sweep;
use leasizer::sizing::{self, cunit, within_factor, Sizes};
use leasizer::{design, netlist, spec};

/// 0.1 % either way.
const TOLERANCE: f64 = 1.001;

fn tt() -> spec::Corner {
    let corners = spec::corners(Path::new("signoff/channel.limits.toml")).unwrap();
    corners.into_iter().find(|corner| corner.name == "tt").expect("a tt corner in the limits file")
}

fn measure(run: &str, cell: &Path) -> Result<f64, String> {
    let folder = PathBuf::from("target/test-runs").join(run);
    let deck = cunit::capacitance_deck(&tt(), cell, "cunit");
    let text = sweep::run_deck(&folder, &deck, "ngspice.log", &sweep::ngspice())?;
    cunit::parse_capacitance(&text, run)
}

/// A unit netlisted from the circuit model into the test's own folder.
fn written(name: &str, unit: design::Cunit) -> PathBuf {
    let design = design::load(Path::new("design/channel.toml")).unwrap();
    let circuit = netlist::cunit(&design::Design { cunit: Some(unit), ..design });
    let folder = PathBuf::from("target/test-runs");
    std::fs::create_dir_all(&folder).unwrap();
    let path = folder.join(format!("{name}.spice"));
    std::fs::write(&path, netlist::spice::write(&circuit, "written by tests/cunit.rs")).unwrap();
    std::fs::canonicalize(&path).unwrap()
}

#[test]
fn committed_unit_matches_the_closed_form() {
    let design = design::load(Path::new("design/channel.toml")).unwrap();
    let sizes = Sizes::read(Path::new("design/sizes.toml")).unwrap();
    assert_eq!(sizes.cunit_side, sizing::mim_side(design.cunit_capacitance), "design/sizes.toml is not sized from the design");

    let expected = sizing::mim_capacitance(sizes.cunit_side);
    let cell = std::fs::canonicalize("cells/cunit.spice").expect("cells/cunit.spice");
    let simulated = measure("cunit_tt", &cell).expect("ngspice run");
    println!("cunit {} um: closed form {:.4} fF, ngspice {:.4} fF", sizes.cunit_side as f64 / 1000.0, expected * 1e15, simulated * 1e15);
    within_factor(simulated, expected, TOLERANCE).unwrap();
}

#[test]
fn summary_prints_the_side_its_capacitance_and_the_target() {
    // 9.08 um: 1.5 fF/um2 x 82.4464 um2 + 4 x 40 aF/um x 9.08 um = 125.1224 fF
    assert_eq!(cunit::summary(9080, 125e-15), "cunit: side 9.08 um, 125.122 fF for the target of 125.000 fF");
    assert_eq!(cunit::summary(9080, 130e-15), "cunit: side 9.08 um, 125.122 fF for the target of 130.000 fF");
}

/// A unit of twice the area, with its length doubled, is told apart.
#[test]
fn doubled_unit_fails() {
    let side = sizing::mim_side(125e-15);
    let expected = sizing::mim_capacitance(side);
    let cell = written("cunit_doubled", design::Cunit::new(side, 2 * side).unwrap());
    let simulated = measure("cunit_doubled", &cell).expect("ngspice run");
    let error = within_factor(simulated, expected, TOLERANCE).unwrap_err();
    assert!(error.contains("beyond a factor"), "{error}");
}

#[test]
fn just_past_the_tolerance_fails() {
    let expected = 125.1224e-15;
    assert!(within_factor(expected * 1.0009, expected, TOLERANCE).is_ok());
    assert!(within_factor(expected / 1.0009, expected, TOLERANCE).is_ok());
    assert!(within_factor(expected * 1.0011, expected, TOLERANCE).is_err());
    assert!(within_factor(expected / 1.0011, expected, TOLERANCE).is_err());
}

#[test]
fn missing_or_garbled_output_fails() {
    assert!((cunit::parse_capacitance("capacitance = 1.251224e-13\n", "case").unwrap() - 1.251224e-13).abs() < 1e-20);
    assert!(cunit::parse_capacitance("", "case").unwrap_err().contains("0 lines of capacitance"));
    let twice = "capacitance = 1.25e-13\ncapacitance = 1.25e-13\n";
    assert!(cunit::parse_capacitance(twice, "case").unwrap_err().contains("2 lines of capacitance"));
    assert!(cunit::parse_capacitance("capacitance = 1.25e-1x\n", "case").unwrap_err().contains("not a number"));
    assert!(cunit::parse_capacitance("capacitance = nan\n", "case").unwrap_err().contains("not a positive number"));
    assert!(cunit::parse_capacitance("capacitance = -1.25e-13\n", "case").unwrap_err().contains("not a positive number"));

    // a deck that ngspice refuses gives no figure
    assert!(measure("cunit_garbled", Path::new("/nonexistent/nokit.spice")).is_err());
}

#[test]
fn unit_targets_outside_the_mim_rules_fail() {
    // MIM.g: 75 um x 75 um holds 8437.5 fF of area and 12 fF of edge
    assert_eq!(cunit::side(8449.5e-15).unwrap(), 75_000);
    assert!(cunit::side(8452e-15).unwrap_err().contains("outside MIM.f and MIM.g"));
    // the smallest unit with its TopMetal1 plate, 2.84 um
    let smallest = sizing::mim_capacitance(design::CUNIT_MIN_SIDE);
    assert_eq!(cunit::side(smallest).unwrap(), design::CUNIT_MIN_SIDE);
    assert!(cunit::side(smallest - 0.2e-15).unwrap_err().contains("smallest unit"));
    assert!(cunit::side(0.0).unwrap_err().contains("not a capacitance"));
    assert!(cunit::side(f64::NAN).unwrap_err().contains("not a capacitance"));
}
