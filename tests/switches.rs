//! The sized switches' predicted on-resistance against ngspice's small-signal
//! resistance of the switch cell, at 0.2 V, 1.65 V and 3.1 V at tt and 3.3 V,
//! within a factor of 1.5. A case that misses must be a miss:switches:CASE row of
//! signoff/pending, and a case that is met must not be listed. The tables are the
//! full ones that `make tables` writes into build/tables.

use std::path::{Path, PathBuf};

use leasizer::gmid::sweep;
use leasizer::netlist;
use leasizer::sizing::switches::{self, Corners, Resistor, Switch};
use leasizer::sizing::{within_factor, Sizes};
use leasizer::spec;

const FACTOR: f64 = 1.5;

fn corners(names: &[&str]) -> Corners {
    let all = spec::corners(Path::new("signoff/channel.limits.toml")).unwrap();
    let chosen: Vec<spec::Corner> = all.into_iter().filter(|corner| names.contains(&corner.name.as_str())).collect();
    Corners::read(Path::new("build/tables"), &chosen).expect("the full tables in build/tables (make tables)")
}

fn simulate(run: &str, deck: &str) -> Result<f64, String> {
    let folder = PathBuf::from("target/test-runs").join(run);
    let text = sweep::run_deck(&folder, deck, "ngspice.log", &sweep::ngspice())?;
    switches::parse_resistance(&text, run)
}

fn listed(case: &str) -> bool {
    let pending = std::fs::read_to_string("signoff/pending").expect("signoff/pending");
    pending.lines().any(|line| line.split_whitespace().next() == Some(&format!("miss:switches:{case}")))
}

fn cell(name: &str) -> PathBuf {
    // the committed netlist, which design/sizes.toml made
    std::fs::canonicalize(format!("cells/{name}.spice")).unwrap_or_else(|_| panic!("cells/{name}.spice"))
}

/// Every sized switch at the three levels, and the gate of each switch with a resistor
/// on its own: met and unlisted, or missed and listed.
#[test]
fn predicted_on_resistance_matches_ngspice() {
    let sizes = Sizes::read(Path::new("design/sizes.toml")).unwrap();
    let tt = corners(&["tt"]);
    let entry = &tt.corners[0];
    assert!(!sizes.switches.is_empty(), "design/sizes.toml holds no switch");
    let mut cases = Vec::new();
    for (name, switch) in &sizes.switches {
        cases.push((name.clone(), *switch, cell(&format!("{name}_switch")), format!("{name}_switch")));
        if switch.resistor.is_some() {
            // the gate alone, netlisted from the same model
            let gate = Switch { gate: switch.gate, resistor: None };
            let circuit = netlist::switch(&format!("{name}_gate"), &gate);
            let folder = PathBuf::from("target/test-runs");
            std::fs::create_dir_all(&folder).unwrap();
            let path = folder.join(format!("{name}_gate.spice"));
            std::fs::write(&path, netlist::spice::write(&circuit, "written by tests/switches.rs")).unwrap();
            cases.push((format!("{name}_gate"), gate, std::fs::canonicalize(&path).unwrap(), format!("{name}_gate")));
        }
    }
    for (name, switch, netlist_path, cell_name) in &cases {
        for (level, label) in [(0.2, "0v2"), (1.65, "1v65"), (3.1, "3v1")] {
            let case = format!("{name}_{label}");
            let predicted = switches::on_resistance(entry, switch, level, 3.3).unwrap();
            let deck = switches::resistance_deck(&entry.0, netlist_path, cell_name, level, 3.3);
            let simulated = simulate(&format!("switch_{case}"), &deck).expect("ngspice run");
            println!("{case}: predicted {predicted:.4e} ohm, ngspice {simulated:.4e} ohm");
            match within_factor(predicted, simulated, FACTOR) {
                Ok(()) => assert!(!listed(&case), "{case} holds, so miss:switches:{case} must leave signoff/pending"),
                Err(error) => assert!(listed(&case), "{case}: {error}, and signoff/pending does not list miss:switches:{case}"),
            }
        }
    }
}

/// The resistor's corner and temperature terms against the kit model: one segment at
/// the slow-cold and the fast-hot corner, 2.2 times apart, held within 2 %.
#[test]
fn resistor_corners_match_the_kit() {
    let both = corners(&["ss_cold", "ff_hot"]);
    let segment = Resistor { width: 500, segment_length: 30_000, segments: 1 };
    let folder = PathBuf::from("target/test-runs/rhigh_segment");
    std::fs::create_dir_all(&folder).unwrap();
    let netlist = folder.join("segment.spice");
    std::fs::write(&netlist, ".subckt segment a b en en_b vdd vss\nxr a b vss rhigh w=0.5u l=30u b=0 m=1\n.ends segment\n").unwrap();
    let netlist = std::fs::canonicalize(&netlist).unwrap();
    let mut figures = Vec::new();
    for (corner, _, _) in &both.corners {
        let predicted = segment.resistance(corner).unwrap();
        let deck = switches::resistance_deck(corner, &netlist, "segment", 1.65, 3.3);
        let simulated = simulate(&format!("rhigh_{}", corner.name), &deck).expect("ngspice run");
        println!("{}: predicted {predicted:.1} ohm, ngspice {simulated:.1} ohm", corner.name);
        within_factor(predicted, simulated, 1.02).unwrap();
        figures.push(predicted);
    }
    assert!(figures[0] > 2.0 * figures[1], "ss_cold should be over twice ff_hot: {figures:?}");
}

#[test]
fn factor_of_one_and_a_half_in_both_directions() {
    assert!(within_factor(1.49, 1.0, FACTOR).is_ok());
    assert!(within_factor(1.0, 1.49, FACTOR).is_ok());
    assert!(within_factor(1.51, 1.0, FACTOR).is_err());
    assert!(within_factor(1.0, 1.51, FACTOR).is_err());
    assert!(within_factor(2.0, 1.0, FACTOR).unwrap_err().contains("beyond a factor of 1.5"));
}

#[test]
fn no_number_is_no_match() {
    assert!(within_factor(f64::NAN, 1.0, FACTOR).is_err());
    assert!(within_factor(1.0, 0.0, FACTOR).is_err());
    assert!(within_factor(-1.0, -1.0, FACTOR).is_err());
}

#[test]
fn missing_or_garbled_output_fails() {
    assert!(switches::parse_resistance("r_ohm = 1.2e+05\n", "case").is_ok());
    assert!(switches::parse_resistance("", "case").unwrap_err().contains("0 lines of r_ohm"));
    assert!(switches::parse_resistance("r_ohm = 1e5\nr_ohm = 2e5\n", "case").unwrap_err().contains("2 lines of r_ohm"));
    assert!(switches::parse_resistance("r_ohm = fast\n", "case").unwrap_err().contains("not a number"));
    assert!(switches::parse_resistance("r_ohm = nan\n", "case").unwrap_err().contains("not a positive number"));
    assert!(switches::parse_resistance("r_ohm = -3\n", "case").unwrap_err().contains("not a positive number"));

    // a deck that ngspice refuses gives no figure
    let tt = corners(&["tt"]);
    let deck = switches::resistance_deck(&tt.corners[0].0, Path::new("/nonexistent/nokit.spice"), "nothing", 1.65, 3.3);
    assert!(simulate("switch_garbled", &deck).is_err());
}

/// Each switch kind's targets: a window that the resistor cannot meet is refused,
/// and a scale without its settling target is refused.
#[test]
fn impossible_targets_fail() {
    let tt = corners(&["tt", "ss_cold", "ff_hot"]);
    let window = "[switches.narrow]\nscale = 'window'\nnmos_width_um = 0.3\nnmos_length_um = 0.45\npmos_width_um = 0.3\npmos_length_um = 0.4\nwindow_low_ohm = 1.0e6\nwindow_high_ohm = 1.2e6\nresistor_width_um = 0.5\nsegment_um = 30\n";
    let targets = switches::parse_targets(window, "case").unwrap();
    let error = switches::size("narrow", &targets["narrow"], &tt).unwrap_err();
    assert!(error.contains("outside the window"), "{error}");

    let bare = "[switches.bare]\nscale = 'width'\nnmos_length_um = 0.45\npmos_length_um = 0.4\npmos_per_nmos = 2.0\n";
    let targets = switches::parse_targets(bare, "case").unwrap();
    assert!(switches::size("bare", &targets["bare"], &tt).unwrap_err().contains("no settling target"));
    assert!(switches::parse_targets("[opamp]\n", "case").unwrap_err().contains("no [switches]"));
    assert!(switches::parse_targets("[switches.x]\nscale = 'sideways'\n", "case").unwrap_err().contains("not valid"));
}

/// A wider gate is a faster gate, and the worst point is the highest of all.
#[test]
fn worst_and_least_are_the_extremes() {
    let tt = corners(&["tt", "ss_cold"]);
    let narrow = switches::Switch {
        gate: switches::Gate { nmos_width: 1000, nmos_length: 450, pmos_width: 2000, pmos_length: 400 },
        resistor: None,
    };
    let mut wide = narrow;
    wide.gate.nmos_width = 2000;
    wide.gate.pmos_width = 4000;
    let (narrow_worst, narrow_least) = switches::extremes(&tt, &narrow).unwrap();
    let (wide_worst, _) = switches::extremes(&tt, &wide).unwrap();
    assert!((narrow_worst.ohms / wide_worst.ohms - 2.0).abs() < 0.05, "{} {}", narrow_worst.ohms, wide_worst.ohms);
    assert!(narrow_least.ohms < narrow_worst.ohms);
    for (corner, nmos, pmos) in &tt.corners {
        for level in switches::levels(3.1) {
            let ohms = switches::gate_on_resistance(nmos, pmos, &narrow.gate, level, 3.3).unwrap().unwrap();
            assert!(ohms <= narrow_worst.ohms && ohms >= narrow_least.ohms, "{} {level}", corner.name);
        }
    }
    let levels = switches::levels(0.35);
    assert_eq!(levels.len(), 4);
    assert!((levels[3] - 0.35).abs() < 1e-9);
}

/// The hold's memory bounds S4: 10 us / (ln(2.45 V / 30 uV) x 2.2 pF) is 401.9 kOhm by hand.
#[test]
fn hold_memory_bounds_the_sample_switch() {
    let head = "[switches.sample]\nscale = 'window'\ncapacitor_pf = 2.0\ntime_us = 10\n";
    let memory = "hold_step_v = 2.45\nhold_memory_v = 30e-6\n";
    let targets = switches::parse_targets(&format!("{head}{memory}"), "case").unwrap();
    let bound = targets["sample"].memory_bound().unwrap();
    assert!((bound / 401.9e3 - 1.0).abs() < 1e-3, "{bound}");
    assert_eq!(targets["sample"].max_on_resistance(), Some(bound));

    // the least of the bounds, whichever comes first: settling to 0.01 % allows 362 kOhm
    let settling = format!("{head}accuracy = 1e-4\n{memory}");
    let targets = switches::parse_targets(&settling, "case").unwrap();
    assert!((targets["sample"].max_on_resistance().unwrap() / 361.9e3 - 1.0).abs() < 1e-3);
    let loose = format!("{head}accuracy = 1e-3\n{memory}");
    let targets = switches::parse_targets(&loose, "case").unwrap();
    assert_eq!(targets["sample"].max_on_resistance(), Some(bound));
    let own = format!("{head}{memory}max_on_ohm = 402e3\n");
    let targets = switches::parse_targets(&own, "case").unwrap();
    assert_eq!(targets["sample"].max_on_resistance(), Some(bound));
    let own = format!("{head}{memory}max_on_ohm = 401e3\n");
    let targets = switches::parse_targets(&own, "case").unwrap();
    assert_eq!(targets["sample"].max_on_resistance(), Some(401e3));

    // half a memory, a garbled memory, no capacitor
    let error = switches::parse_targets(&format!("{head}hold_step_v = 2.45\n"), "case").unwrap_err();
    assert!(error.contains("needs both"), "{error}");
    let error = switches::parse_targets(&format!("{head}hold_step_v = 30e-6\nhold_memory_v = 2.45\n"), "case").unwrap_err();
    assert!(error.contains("under its step"), "{error}");
    let error = switches::parse_targets(&format!("{head}hold_step_v = 2.45\nhold_memory_v = -30e-6\n"), "case").unwrap_err();
    assert!(error.contains("positive"), "{error}");
    let error = switches::parse_targets("[switches.sample]\nscale = 'window'\ntime_us = 10\nhold_step_v = 2.45\nhold_memory_v = 30e-6\n", "case").unwrap_err();
    assert!(error.contains("needs capacitor_pf"), "{error}");
}

/// The sample switch as sized (13 segments, worst 346 kOhm over the nine corners) against a
/// memory bound just under and just over it, set through the capacitor: 2.364 pF gives
/// 340 kOhm and 2.296 pF gives 350 kOhm.
#[test]
fn sample_switch_past_the_memory_bound_is_refused() {
    let all = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf_hot", "sf_cold", "fs_hot", "fs_cold"];
    let every = corners(&all);
    let target = |capacitor: f64| {
        let text = format!("[switches.sample]\nscale = 'window'\nnmos_width_um = 0.3\nnmos_length_um = 0.45\npmos_width_um = 0.3\npmos_length_um = 0.4\nwindow_low_ohm = 0.14e6\ncapacitor_pf = {capacitor}\ntime_us = 10\nhold_step_v = 2.45\nhold_memory_v = 30e-6\nresistor_width_um = 0.5\nsegment_um = 5\n");
        switches::parse_targets(&text, "case").unwrap().remove("sample").unwrap()
    };
    let under = target(2.364);
    assert!((under.memory_bound().unwrap() / 340e3 - 1.0).abs() < 1e-3);
    let error = switches::size("sample", &under, &every).unwrap_err();
    assert!(error.contains("outside the window"), "{error}");
    let over = target(2.296);
    assert!((over.memory_bound().unwrap() / 350e3 - 1.0).abs() < 1e-3);
    let switch = switches::size("sample", &over, &every).unwrap();
    assert_eq!(switch.resistor.unwrap().segments, 13);
}
