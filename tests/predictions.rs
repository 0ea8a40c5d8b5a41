//! The op-amp's predicted figures in design/sizes.toml against ngspice on the committed
//! cells/opamp.spice. A figure beyond a factor of 1.5 must be a listed miss
//! (miss:predictions:CASE in signoff/pending), and a listed case that holds fails.

use std::path::{Path, PathBuf};

use leasizer::gmid::sweep;
use leasizer::sizing::predict::{self, Condition, Prediction};
use leasizer::sizing::{within_factor, Sizes};
use leasizer::spec;

const FACTOR: f64 = 1.5;

fn listed(case: &str) -> bool {
    let pending = std::fs::read_to_string("signoff/pending").expect("signoff/pending");
    pending.lines().any(|line| line.split_whitespace().next() == Some(&format!("miss:predictions:{case}")))
}

fn simulate(condition: &Condition) -> Result<Prediction, String> {
    let folder = PathBuf::from("target/test-runs").join(format!("predictions_{}", condition.key()));
    let opamp = std::fs::canonicalize("cells/opamp.spice").map_err(|error| format!("cells/opamp.spice: {error}"))?;
    let figures = sweep::run_deck(&folder, &predict::deck(condition, &opamp), "figures.txt", &sweep::ngspice())?;
    let spectrum = std::fs::read_to_string(folder.join("spectrum.txt"))
        .map_err(|error| format!("{}: no spectrum.txt: {error}", folder.display()))?;
    predict::parse(&figures, &spectrum, &folder.display().to_string())
}

#[test]
fn predicted_figures_match_ngspice() {
    let sizes = Sizes::read(Path::new("design/sizes.toml")).unwrap();
    let corners = spec::corners(Path::new("signoff/channel.limits.toml")).unwrap();
    for (key, figures) in predict::COMPARED {
        let recorded = sizes.predictions.get(key).unwrap_or_else(|| panic!("design/sizes.toml has no [predictions.{key}]"));
        let corner = corners.iter().find(|corner| corner.name == recorded.corner).expect("a corner of the specification");
        let condition = Condition { corner: corner.clone(), vdd: recorded.vdd, vin: recorded.vin };
        assert_eq!(condition.key(), key);
        let simulated = simulate(&condition).expect("ngspice run");
        for figure in figures {
            let case = format!("{key}_{}", figure.name());
            let (predicted, measured) = (figure.of(&recorded.prediction), figure.of(&simulated));
            println!("{case}: predicted {predicted:.4e}, ngspice {measured:.4e}, ratio {:.3}", predicted / measured);
            match within_factor(predicted, measured, FACTOR) {
                Ok(()) => assert!(!listed(&case), "{case} holds, so miss:predictions:{case} must leave signoff/pending"),
                Err(error) => assert!(listed(&case), "{case}: {error}, and signoff/pending does not list miss:predictions:{case}"),
            }
        }
    }
}

#[test]
fn factor_of_one_and_a_half_in_both_directions() {
    let simulated = 8.06e6;
    assert!(within_factor(1.49 * simulated, simulated, FACTOR).is_ok());
    assert!(within_factor(simulated / 1.49, simulated, FACTOR).is_ok());
    assert!(within_factor(1.51 * simulated, simulated, FACTOR).is_err());
    assert!(within_factor(simulated / 1.51, simulated, FACTOR).is_err());
    assert!(within_factor(2.0 * simulated, simulated, FACTOR).is_err());
}

/// A spectrum of white density w with a flicker corner fc, S(f) = w sqrt(1 + fc / f), 20 points a decade.
fn spectrum(white: f64, corner: f64) -> String {
    (0..=160)
        .map(|index| {
            let frequency = 10f64.powf(index as f64 / 20.0);
            format!(" {frequency:.8e}  {:.8e} \n", white * (1.0 + corner / frequency).sqrt())
        })
        .collect()
}

const FIGURES: &str = "quiescent_a = 1.210672e-04\ngain_vv = 9.930416e+04\ngbw_hz = 8.063759e+06\nphase_margin_deg = 7.944930e+01\n";

#[test]
fn white_density_and_corner_match_their_closed_form() {
    // at 1 MHz the flicker part of a 15 kHz corner adds 0.7 %, so the density falls to
    // sqrt(2) times the 1 MHz reading at 15 kHz / (2 (1 + 0.015) - 1) = 14.56 kHz
    let (white, corner) = predict::white_and_corner(&spectrum(20e-9, 15e3), "closed form").unwrap();
    assert!((white / (20e-9 * (1.0f64 + 15e3 / 1e6).sqrt()) - 1.0).abs() < 1e-6, "white {white:e}");
    let expected = 15e3 / (2.0 * (1.0 + 15e3 / 1e6) - 1.0);
    assert!((corner / expected - 1.0).abs() < 0.002, "corner {corner} Hz against {expected} Hz");

    let simulated = predict::parse(FIGURES, &spectrum(20e-9, 15e3), "closed form").unwrap();
    assert_eq!(simulated.gain, 9.930416e4);
    assert_eq!(simulated.quiescent_a, 1.210672e-4);
    assert_eq!(simulated.phase_margin_deg, 79.4493);
}

#[test]
fn missing_or_garbled_figures_fail() {
    let good = spectrum(20e-9, 15e3);
    let without_gbw: String = FIGURES.lines().filter(|line| !line.starts_with("gbw_hz")).map(|line| format!("{line}\n")).collect();
    assert!(predict::parse(&without_gbw, &good, "case").unwrap_err().contains("0 lines of gbw_hz"));
    let doubled = format!("{FIGURES}gain_vv = 1e5\n");
    assert!(predict::parse(&doubled, &good, "case").unwrap_err().contains("2 lines of gain_vv"));
    let garbled = FIGURES.replace("8.063759e+06", "8.06x");
    assert!(predict::parse(&garbled, &good, "case").unwrap_err().contains("not a number"));
    let negative = FIGURES.replace("7.944930e+01", "-1.0");
    assert!(predict::parse(&negative, &good, "case").is_err());
    assert!(predict::parse("", &good, "case").is_err());
}

#[test]
fn missing_or_garbled_spectrum_fails() {
    let good = spectrum(20e-9, 15e3);
    assert!(predict::white_and_corner("", "case").is_err());
    let garbled = good.replacen("e-8", "e-x", 3);
    assert!(predict::white_and_corner(&garbled, "case").unwrap_err().contains("not numbers"));
    let without_white: String = good.lines().filter(|line| !line.trim_start().starts_with("1.00000000e6")).map(|line| format!("{line}\n")).collect();
    assert!(predict::white_and_corner(&without_white, "case").unwrap_err().contains("no point at"));
    let flat = spectrum(20e-9, 0.0);
    assert!(predict::white_and_corner(&flat, "case").unwrap_err().contains("no corner"));
    let reversed: String = good.lines().rev().map(|line| format!("{line}\n")).collect();
    assert!(predict::white_and_corner(&reversed, "case").unwrap_err().contains("does not rise"));
    let one_column = "1e6\n";
    assert!(predict::white_and_corner(one_column, "case").is_err());
    assert!(predict::parse(FIGURES, "", "case").is_err());
}

/// The lookup between stored VDS and VSB that places each device, against ngspice at one
/// point near the edge of saturation: an NMOS 10 um x 5 um at VGS 0.9 V, VDS 0.255 V and
/// VSB 0.25 V at tt. At VDS 0.295 V, where a swapped VDS edge would read, ngspice gives gm/gds
/// twice as high, and at VSB 0.35 V, where a swapped VSB edge would read, ID 19 % lower.
#[test]
fn lookup_between_stored_biases_matches_ngspice() {
    let table = leasizer::sizing::table_for(Path::new("build/tables"), leasizer::sizing::Kind::Nmos, "tt")
        .expect("the full tables in build/tables (make tables)");
    let deck = "* nmos between stored biases\n\
        .lib cornerMOShv.lib mos_tt\n\
        .temp 27\n\
        vg g 0 1.15\n\
        vd d 0 0.505\n\
        vs s 0 0.25\n\
        xm d g s 0 sg13_hv_nmos w=10u l=5u ng=1\n\
        .control\n\
        op\n\
        let id = @n.xm.nsg13_hv_nmos[ids]\n\
        let gm_gds = @n.xm.nsg13_hv_nmos[gm] / @n.xm.nsg13_hv_nmos[gds]\n\
        set numdgt=7\n\
        print id gm_gds > figures.txt\n\
        .endc\n\
        .end\n";
    let folder = PathBuf::from("target/test-runs/lookup_between_biases");
    let text = sweep::run_deck(&folder, deck, "figures.txt", &sweep::ngspice()).expect("ngspice run");
    let figure = |name: &str| -> f64 {
        let line = text.lines().find(|line| line.starts_with(&format!("{name} ="))).unwrap_or_else(|| panic!("no {name} in {text}"));
        line.split('=').nth(1).unwrap().trim().parse().unwrap()
    };
    let (id, gm_gds) = (figure("id"), figure("gm_gds"));

    let current = table.current(10.0, 5.0, 0.255, 0.25, 0.9).unwrap();
    println!("ID {current:.4e} A against ngspice {id:.4e} A");
    assert!((current / id - 1.0).abs() < 0.03, "ID {current:e} A against ngspice {id:e} A");
    let point = table.operating(5.0, 0.255, 0.25, leasizer::gmid::Bias::IdW(id / 10.0)).unwrap();
    println!("gm/gds {:.4} against ngspice {gm_gds:.4}", point.gm_gds);
    assert!((point.gm_gds / gm_gds - 1.0).abs() < 0.15, "gm/gds {} against ngspice {gm_gds}", point.gm_gds);
    assert!((point.vgs - 0.9).abs() < 0.01, "VGS {} against 0.9 V", point.vgs);
}

#[test]
fn lookup_outside_the_stored_biases_fails() {
    let table = leasizer::sizing::table_for(Path::new("build/tables"), leasizer::sizing::Kind::Nmos, "tt")
        .expect("the full tables in build/tables (make tables)");
    let bias = leasizer::gmid::Bias::IdW(1e-7);
    assert!(table.operating(5.0, 0.05, 0.0, bias).unwrap_err().contains("VDS 0.05 V is outside"));
    assert!(table.operating(5.0, 1.7, 0.0, bias).unwrap_err().contains("VDS 1.7 V is outside"));
    assert!(table.operating(5.0, 0.8, 2.5, bias).unwrap_err().contains("VSB 2.5 V is outside"));
    assert!(table.current(10.0, 5.0, 0.8, 2.5, 1.0).is_err());
    // under the first swept VGS of each curve a device carries nothing
    assert_eq!(table.current(10.0, 5.0, 0.8, 0.0, -0.1).unwrap(), 0.0);
    assert!(table.current(10.0, 5.0, 0.8, 0.0, 1.0).unwrap() > 1e-6);
}
