//! The offset method of channel_mismatch against one full channel transient with
//! mismatch: at one seed, 998 fF calibrated on 0.5 pF at the 0.5 pF setting, read from the
//! mismatched channel, must equal the nominal channel's readings moved by the follower's
//! own offset at the held levels within 0.05 % of reading (second review, case 2).

use std::collections::HashMap;
use std::path::PathBuf;

use leasizer::gmid::sweep;

const SEED: u32 = 1;
const WITHIN: f64 = 5e-4;

/// One sensor's transient: a static cycle, then a step from 2.5 V to 1.5 V. Held
/// levels at 169 us (the static sample) and 269 us (the step's), on out and on the hold.
fn deck(mismatch: bool, sensor: &str) -> String {
    let section = if mismatch { "_mismatch" } else { "" };
    let seed = if mismatch { format!(".option seed={SEED}\n") } else { String::new() };
    let cells: String = ["channel", "opamp", "reset_switch", "feedback_switch", "sample_switch", "cunit"]
        .iter()
        .map(|cell| format!(".include {}\n", std::fs::canonicalize(format!("cells/{cell}.spice")).unwrap().display()))
        .collect();
    format!(
        "* channel at one seed, {sensor}\n\
         .lib cornerMOShv.lib mos_tt{section}\n\
         .lib cornerRES.lib res_typ{section}\n\
         .lib cornerCAP.lib cap_typ{section}\n\
         .temp 27\n\
         {seed}.option reltol=1e-4\n\
         {cells}\
         vdd vdd 0 3.3\n\
         vss vss 0 0\n\
         iref vdd ibias 10u\n\
         vmid vmid 0 0.5\n\
         vpark vpark 0 0.5\n\
         xch vdd vss ibias vmid vpark inn gout out reset sample fbsel channel\n\
         vdrive drive 0 pwl(0 2.5 150u 2.5 151u 1.5 200u 1.5 201u 2.5)\n\
         cx drive inn {sensor}\n\
         cstray inn 0 2p\n\
         cload out 0 10p\n\
         vreset reset 0 pwl(0 3.3 40u 3.3 40.1u 0 110u 0 110.1u 3.3 140u 3.3 140.1u 0 210u 0 210.1u 3.3 240u 3.3 240.1u 0)\n\
         vsample sample 0 pwl(0 3.3 5u 3.3 5.1u 0 70u 0 70.1u 3.3 80u 3.3 80.1u 0 170u 0 170.1u 3.3 180u 3.3 180.1u 0)\n\
         vfbsel fbsel 0 0\n\
         .control\n\
         set num_threads=1\n\
         tran 100n 270u 0 100n\n\
         meas tran out_static find v(out) at=169u\n\
         meas tran out_step find v(out) at=269u\n\
         meas tran held_static find v(xch.held) at=169u\n\
         meas tran held_step find v(xch.held) at=269u\n\
         set numdgt=10\n\
         print out_static out_step held_static held_step > figures.txt\n\
         .endc\n\
         .end\n"
    )
}

fn run(name: &str, deck: &str) -> HashMap<String, f64> {
    let folder = PathBuf::from("target/test-runs").join(name);
    let text = sweep::run_deck(&folder, deck, "figures.txt", &sweep::ngspice()).expect("ngspice run");
    parse(&text).unwrap_or_else(|error| panic!("{name}: {error}"))
}

/// The four held levels, each once and a number.
fn parse(text: &str) -> Result<HashMap<String, f64>, String> {
    let mut figures = HashMap::new();
    for name in ["out_static", "out_step", "held_static", "held_step"] {
        let values: Vec<&str> = text
            .lines()
            .filter_map(|line| line.split_once('=').filter(|(key, _)| key.trim() == name).map(|(_, value)| value.trim()))
            .collect();
        let [value] = values.as_slice() else { return Err(format!("{} lines of {name}, not one", values.len())) };
        let number: f64 = value.parse().map_err(|_| format!("{name} '{value}' is not a number"))?;
        if !number.is_finite() {
            return Err(format!("{name} is not finite"));
        }
        figures.insert(name.to_string(), number);
    }
    Ok(figures)
}

#[test]
fn offset_method_matches_a_mismatched_channel_at_one_seed() {
    let reference = ("500f", 0.5e-12);
    let sensor = ("998f", 998e-15);
    let nominal = [run("seed_nominal_reference", &deck(false, reference.0)), run("seed_nominal_sensor", &deck(false, sensor.0))];
    let mismatched = [run("seed_mismatch_reference", &deck(true, reference.0)), run("seed_mismatch_sensor", &deck(true, sensor.0))];

    // readings against the static cycle, and the follower's own offset at the two held levels
    let reading = |figures: &HashMap<String, f64>| figures["out_step"] - figures["out_static"];
    let shift = |figures: &HashMap<String, f64>| {
        (figures["out_step"] - figures["held_step"]) - (figures["out_static"] - figures["held_static"])
    };
    let full = reference.1 * reading(&mismatched[1]) / reading(&mismatched[0]);
    let method = reference.1 * (reading(&nominal[1]) + shift(&mismatched[1])) / (reading(&nominal[0]) + shift(&mismatched[0]));
    println!(
        "998 fF at seed {SEED}: mismatched channel {:.4} fF, offset method {:.4} fF, nominal {:.4} fF; follower offset shifts {:.3} mV and {:.3} mV",
        full * 1e15,
        method * 1e15,
        reference.1 * reading(&nominal[1]) / reading(&nominal[0]) * 1e15,
        shift(&mismatched[0]) * 1e3,
        shift(&mismatched[1]) * 1e3
    );
    assert!((full / method - 1.0).abs() < WITHIN, "the method misses the mismatched channel by {:.4} %", 100.0 * (full / method - 1.0));
}

#[test]
fn missing_or_garbled_levels_fail() {
    let good = "out_static = 5.0e-01\nout_step = 2.49e+00\nheld_static = 5.0e-01\nheld_step = 2.49e+00\n";
    assert!(parse(good).is_ok());
    assert!(parse(&good.replace("held_step = 2.49e+00\n", "")).unwrap_err().contains("0 lines of held_step"));
    assert!(parse(&good.replace("2.49e+00\nheld", "2.4x\nheld")).unwrap_err().contains("not a number"));
    assert!(parse(&format!("{good}out_step = 1\n")).unwrap_err().contains("2 lines of out_step"));
    assert!(parse("").is_err());
}
