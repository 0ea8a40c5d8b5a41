//! benches/channel_noise.sp on the committed channel at tt, against hand figures: the
//! injection gain against 1 + (Cx + Cstray + C2 + Cin) / C1 with A1's input capacitance
//! from its operating point (design review R6), the hold's capacitance against C3 and A2's
//! input capacitance, S1's frozen share against sqrt(kT / C1), and the bench's windows:
//! a pulse on A1's input outside them leaves the held output as it is.

mod common;

use std::collections::HashMap;
use std::path::{Path, PathBuf};

use leasizer::gmid::sweep;
use leasizer::sizing::cunit;
use leasizer::spec;

const BENCH: &str = "benches/channel_noise.sp";
const CELLS: [&str; 6] = ["channel", "opamp", "reset_switch", "feedback_switch", "sample_switch", "cunit"];
const SENSOR: f64 = 1e-12;
const STRAY: f64 = 2e-12;
/// kT at 27 C
const KT: f64 = 1.380649e-23 * 300.15;

/// Models at tt, seed 1, and the committed cells.
fn header() -> String {
    let cells: String = CELLS
        .iter()
        .map(|cell| format!(".include {}\n", std::fs::canonicalize(format!("cells/{cell}.spice")).unwrap().display()))
        .collect();
    format!(
        ".lib cornerMOShv.lib mos_tt\n.lib cornerRES.lib res_typ\n.lib cornerCAP.lib cap_typ\n\
         .temp 27\n.option seed=1\n.param vdd=3.3\n{cells}"
    )
}

/// Every value printed under each name, in order.
fn figures(text: &str) -> HashMap<String, Vec<f64>> {
    common::printed_figures(text)
}

/// The values printed under `name`, exactly `count` of them.
fn values(figures: &HashMap<String, Vec<f64>>, name: &str, count: usize) -> Vec<f64> {
    let found = figures.get(name).cloned().unwrap_or_default();
    assert_eq!(found.len(), count, "{name} printed {found:?}, not {count} values");
    found
}

/// The bench at tt with `cycles`, after each (from, to) replacement, each of which must
/// match exactly once.
fn bench(run: &str, cycles: (u32, u32), replacements: &[(&str, &str)]) -> HashMap<String, Vec<f64>> {
    let text = std::fs::read_to_string(BENCH).expect("the noise bench");
    let (_, mut body) = text.split_once('\n').map(|(title, body)| (title, body.to_string())).expect("a title line");
    let mut edits = vec![
        (".param cycles_low = 32".to_string(), format!(".param cycles_low = {}", cycles.0)),
        (".param cycles_high = 16".to_string(), format!(".param cycles_high = {}", cycles.1)),
    ];
    edits.extend(replacements.iter().map(|(from, to)| (from.to_string(), to.to_string())));
    for (from, to) in edits {
        assert_eq!(body.matches(&from).count(), 1, "'{from}' is not in the bench exactly once");
        body = body.replacen(&from, &to, 1);
    }
    let deck = format!("* channel_noise at tt\n{}{body}", header());
    let log = sweep::run_deck(&PathBuf::from("target/test-runs").join(run), &deck, "ngspice.log", &sweep::ngspice())
        .unwrap_or_else(|error| panic!("{run}: {error}"));
    figures(&log)
}

/// Capacitance of one committed unit at tt, measured in ngspice.
fn unit_capacitance() -> f64 {
    let corners = spec::corners(Path::new("signoff/channel.limits.toml")).unwrap();
    let tt = corners.into_iter().find(|corner| corner.name == "tt").expect("a tt corner");
    let cell = std::fs::canonicalize("cells/cunit.spice").unwrap();
    let folder = PathBuf::from("target/test-runs/noise_unit");
    let text = sweep::run_deck(&folder, &cunit::capacitance_deck(&tt, &cell, "cunit"), "ngspice.log", &sweep::ngspice()).unwrap();
    cunit::parse_capacitance(&text, "noise_unit").unwrap()
}

const A1_INPUTS: [&str; 2] = ["n.xdut.xa1.xp2.nsg13_hv_pmos", "n.xdut.xa1.xn2.nsg13_hv_nmos"];
const A2_INPUTS: [&str; 2] = ["n.xdut.xa2.xp1.nsg13_hv_pmos", "n.xdut.xa2.xn1.nsg13_hv_nmos"];
const PARAMETERS: [&str; 9] = ["cgs", "cgd", "cgb", "cgsol", "cgdol", "gm", "gmb", "gds", "ids"];

/// The operating points of the bench's amplify state and of its hold state at `level`,
/// with the gate capacitances and conductances of the input devices of A1 and of A2.
fn operating_points(level: f64) -> HashMap<String, Vec<f64>> {
    let print = |devices: &[&str]| -> String {
        devices.iter().flat_map(|device| PARAMETERS.iter().map(move |parameter| format!("print @{device}[{parameter}]\n"))).collect()
    };
    let deck = format!(
        "* the noise bench's static states at tt\n{header}\
         vdd vdd 0 3.3\nvss vss 0 0\niref vdd ibias 10u\nvmid vmid 0 0.5\nvpark vpark 0 0.5\n\
         xdut vdd vss ibias vmid vpark inn gout out reset sample fbsel channel\n\
         cx drive inn 1p\nvdrive drive 0 2.5\ncp inn 0 2p\ncload out 0 10p\n\
         vreset reset 0 0\nvsample sample 0 3.3\nvfbsel fbsel 0 0\n\
         vpath path_on 0 1\nbpath gout inn i = v(path_on) * 1n * v(gout, inn)\n\
         vlevel level 0 {level}\nvtie tie_on 0 0\n\
         btie 0 xdut.held i = v(tie_on) * 1n * (v(level) - v(xdut.held))\n\
         .control\nset num_threads=1\nop\n{amplify}\
         alter vreset dc = 3.3\nalter vsample dc = 0\nalter vtie dc = 1\nop\n{hold}.endc\n.end\n",
        header = header(),
        amplify = print(&A1_INPUTS),
        hold = print(&A2_INPUTS),
    );
    let log = sweep::run_deck(Path::new("target/test-runs/noise_operating_points"), &deck, "ngspice.log", &sweep::ngspice()).unwrap();
    figures(&log)
}

/// Charge that a device's gate takes per volt when its gate moves and its source follows
/// by gm / (gm + gmb + gds), the drain and bulk standing still.
fn input_capacitance(points: &HashMap<String, Vec<f64>>, device: &str) -> f64 {
    let get = |parameter: &str| values(points, &format!("@{device}[{parameter}]"), 1)[0];
    let follows = get("gm") / (get("gm") + get("gmb") + get("gds"));
    get("cgd") + get("cgdol") + get("cgb") + (get("cgs") + get("cgsol")) * (1.0 - follows)
}

#[test]
fn follower_source_and_gate_charge_arithmetic() {
    let mut points = HashMap::new();
    for (parameter, value) in [("cgs", 500e-15), ("cgd", 1e-15), ("cgb", 200e-15), ("cgsol", 20e-15), ("cgdol", 25e-15), ("gm", 150e-6), ("gmb", 50e-6), ("gds", 0.0)] {
        points.insert(format!("@device[{parameter}]"), vec![value]);
    }
    // a quarter of cgs and cgsol stays: 1 + 25 + 200 + 520 / 4 fF
    assert!((input_capacitance(&points, "device") - 356e-15).abs() < 1e-18);
    points.insert("@device[gm]".into(), vec![1e-16]);
    points.insert("@device[gds]".into(), vec![1e-9]);
    assert!((input_capacitance(&points, "device") - 746e-15).abs() < 1e-17);
    points.remove("@device[cgb]");
    assert!(std::panic::catch_unwind(|| input_capacitance(&points, "device")).is_err());
}

#[test]
fn injection_gain_and_hold_capacitance_match_their_hand_figures() {
    let printed = bench("noise_short_tt", (2, 2), &[]);
    let unit = unit_capacitance();
    let levels = values(&printed, "held_mean", 2);
    let points = operating_points(levels[0]);

    // A1's inputs at vmid, C1 and C2 of four units each
    let a1_input: f64 = A1_INPUTS.iter().map(|device| input_capacitance(&points, device)).sum();
    let low = 1.0 + (SENSOR + STRAY + 4.0 * unit + a1_input) / (4.0 * unit);
    let high = 1.0 + (SENSOR + STRAY + a1_input) / (8.0 * unit);
    let gains = values(&printed, "injection_gain", 2);
    println!(
        "A1 input {:.1} fF, unit {:.2} fF; injection gain {:.4} against {:.4} at 0.5 pF, {:.4} against {:.4} at 1 pF",
        a1_input * 1e15,
        unit * 1e15,
        gains[0],
        low,
        gains[1],
        high
    );
    assert!((gains[0] / low - 1.0).abs() < 0.05, "0.5 pF: {} against {low}", gains[0]);
    assert!((gains[1] / high - 1.0).abs() < 0.05, "1 pF: {} against {high}", gains[1]);

    // the hold at the 0.5 pF setting's held level: C3 of sixteen units and A2's inputs
    let a2_input: f64 = A2_INPUTS.iter().map(|device| input_capacitance(&points, device)).sum();
    let hold = 16.0 * unit + a2_input;
    let measured = values(&printed, "hold_c", 2)[0];
    println!("hold at {:.3} V: {:.1} fF against C3 {:.1} fF and A2's input {:.1} fF", levels[0], measured * 1e15, 16.0 * unit * 1e15, a2_input * 1e15);
    assert!((measured / hold - 1.0).abs() < 0.05, "hold {measured:e} against {hold:e}");
    let ktc = values(&printed, "vn_ktc", 1)[0];
    assert!((ktc / (KT / measured).sqrt() - 1.0).abs() < 1e-3, "kT/C3 {ktc:e}");
}

#[test]
fn reset_switch_alone_freezes_about_kt_over_cf() {
    // A1's sources off, S1's on, 32 cycles at the 0.5 pF setting
    let silent = [
        ("alter vwhite_scale dc = $&white_scale", "alter vwhite_scale dc = 0"),
        ("alter vf1_scale dc = $&section_scale", "alter vf1_scale dc = 0"),
        ("alter vf2_scale dc = $&section_scale", "alter vf2_scale dc = 0"),
        ("alter vf3_scale dc = $&section_scale", "alter vf3_scale dc = 0"),
        ("alter vf4_scale dc = $&section_scale", "alter vf4_scale dc = 0"),
    ];
    let printed = bench("noise_reset_switch_tt", (32, 0), &silent);
    let held = values(&printed, "held_rms", 1)[0];
    let hand = (KT / (4.0 * unit_capacitance())).sqrt();
    println!("S1 alone: {:.1} uV held rms over 32 cycles against sqrt(kT/Cf) = {:.1} uV", held * 1e6, hand * 1e6);
    assert!((held / hand - 1.0).abs() < 0.3, "{held:e} against {hand:e}");
}

/// Every source off, 2 cycles at the 0.5 pF setting, and a pulse of 10 mV for 400 ns on
/// A1's input starting at `at` (in the second cycle, whose reading is the second one) or
/// none; the mean of the two held readings.
fn held_with_pulse(run: &str, at: Option<&str>) -> f64 {
    let pulse = at.map(|time| format!("vinjection vmid_injection vmid_clean dc 0 ac 1 pulse(0 10m {time} 1n 1n 398n 1)"));
    let mut edits = vec![
        ("alter vwhite_scale dc = $&white_scale", "alter vwhite_scale dc = 0".to_string()),
        ("alter vf1_scale dc = $&section_scale", "alter vf1_scale dc = 0".to_string()),
        ("alter vf2_scale dc = $&section_scale", "alter vf2_scale dc = 0".to_string()),
        ("alter vf3_scale dc = $&section_scale", "alter vf3_scale dc = 0".to_string()),
        ("alter vf4_scale dc = $&section_scale", "alter vf4_scale dc = 0".to_string()),
        ("alter vs1_scale dc = $&s1_scale", "alter vs1_scale dc = 0".to_string()),
    ];
    if let Some(line) = pulse {
        edits.push(("vinjection vmid_injection vmid_clean dc 0 ac 1", line));
    }
    let replacements: Vec<(&str, &str)> = edits.iter().map(|(from, to)| (*from, to.as_str())).collect();
    values(&bench(run, (2, 0), &replacements), "held_mean", 1)[0]
}

#[test]
fn a_pulse_outside_the_windows_leaves_the_held_output() {
    // the second cycle runs from 100 us: reset closes at 110 us and opens at 140 us,
    // sample closes at 170 us and opens at 180 us; each pulse keeps tens of nanoseconds
    // from the bench's own steps
    let quiet = held_with_pulse("noise_window_none", None);
    let inside = held_with_pulse("noise_window_sample", Some("179.25u")) - quiet;
    let outside = [
        ("before the reset window", held_with_pulse("noise_window_before_reset", Some("129.25u")) - quiet),
        ("between the windows", held_with_pulse("noise_window_between", Some("160.25u")) - quiet),
        ("after sample opens", held_with_pulse("noise_window_after_sample", Some("180.45u")) - quiet),
    ];
    println!("pulse within the sample window: {:.1} uV of held mean", inside * 1e6);
    for (place, change) in outside {
        println!("pulse {place}: {:.2} uV", change * 1e6);
        assert!(change.abs() < 0.01 * inside.abs(), "{place}: {change:e} against {inside:e}");
    }
    assert!(inside.abs() > 1e-4, "the pulse within the window moved the held mean by {inside:e}");
}
