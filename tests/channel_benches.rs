//! The arithmetic of benches/channel_inl.sp and benches/channel_idd.sp: each bench as it
//! is, around a behavioural channel whose gain, nonlinearity and currents are known, so
//! that the staircase, the end-point line, the worst deviation and the printed levels
//! can be compared with their closed forms.

use std::collections::HashMap;
use std::path::PathBuf;
use std::process::Command;

use leasizer::gmid::sweep;

/// Every value printed under each name, in order, and the whole log.
struct Printed {
    figures: HashMap<String, Vec<f64>>,
    text: String,
}

impl Printed {
    fn one(&self, name: &str) -> f64 {
        match self.figures.get(name).map(Vec::as_slice) {
            Some([value]) => *value,
            other => panic!("{name} printed as {other:?}, not once\n{}", self.text),
        }
    }

    fn all(&self, name: &str) -> Vec<f64> {
        self.figures.get(name).cloned().unwrap_or_default()
    }

    fn has(&self, name: &str) -> bool {
        self.figures.contains_key(name)
    }
}

/// The bench's lines after its title, behind a title and `model`.
fn deck(bench: &str, model: &str) -> String {
    let bench = std::fs::read_to_string(bench).unwrap_or_else(|_| panic!("{bench}"));
    let (_, body) = bench.split_once('\n').expect("the bench has a title line");
    format!("* bench around a behavioural channel\n{model}\n.param vdd=3.3\n{body}")
}

/// Runs a deck in its own folder, with the kit's start-up file when it uses kit devices.
fn run(name: &str, deck: &str, kit: bool) -> Printed {
    let folder = PathBuf::from("target/test-runs").join(name);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    let mut command = Command::new(sweep::ngspice());
    command.args(["-b", "deck.sp"]).current_dir(&folder).env("OMP_NUM_THREADS", "1");
    if kit {
        std::fs::copy(sweep::spiceinit().expect("the kit"), folder.join(".spiceinit")).unwrap();
        command.env("PDK", leasizer::pdk::KIT);
    }
    let output = command.output().expect("ngspice runs");
    let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
    let mut figures: HashMap<String, Vec<f64>> = HashMap::new();
    for line in text.lines() {
        let Some((name, value)) = line.split_once('=') else { continue };
        let name = name.trim();
        if name.contains(' ') || name.is_empty() {
            continue;
        }
        if let Ok(value) = value.trim().parse::<f64>() {
            figures.entry(name.to_string()).or_default().push(value);
        }
    }
    Printed { figures, text }
}

// INL bench

/// Offset of the behavioural A2, which the static reading must take out.
const OFFSET_V: f64 = 5e-3;

/// Open-loop gain of the behavioural A1.
const A1_GAIN: f64 = 1e4;

/// Gain that the bench reads with C1 and C2 of `unit_pf` each: Cx over the feedback, lowered by
/// A1's finite gain at the noise gain of 1 pF of Cx, 2 pF of stray and both units, and raised by
/// A2's offset over the gain cycle's step (1 V at the 0.5 pF setting, 2 V at 1 pF).
fn read_gain(unit_pf: f64, fbsel_high: bool) -> f64 {
    let (feedback, step) = if fbsel_high { (2.0 * unit_pf, 2.0) } else { (unit_pf, 1.0) };
    let noise_gain = (3.0 + 2.0 * unit_pf) / feedback;
    1.0 / feedback / (1.0 + noise_gain / A1_GAIN) + OFFSET_V / step
}

/// A behavioural channel: an A1 of A1_GAIN with a pole at 1 kHz that holds inn at vmid plus `glitch`, C1 and C2 of
/// `unit_pf` each, switches as conductances set by their controls (S1 1 MOhm, S2 and S3
/// 1 kOhm, S4 100 kOhm), C3 of 2 pF, and an A2 that adds OFFSET_V and `bump` to the held level.
/// `extra` is added to A2's output too, for a model that cannot be solved.
struct Channel {
    unit_pf: f64,
    bump: String,
    glitch: String,
    extra: String,
}

impl Channel {
    fn linear() -> Channel {
        Channel { unit_pf: 0.5, bump: "0".into(), glitch: "0".into(), extra: "0".into() }
    }

    fn with_bump(bump: String) -> Channel {
        Channel { bump, ..Channel::linear() }
    }

    fn model(&self) -> String {
        format!(
            ".subckt channel vdd vss ibias vmid vpark inn gout out reset sample fbsel\n\
             btarget target vss v = v(vmid, vss) + {glitch}\n\
             ea1 first vss target inn {A1_GAIN}\n\
             rpole first pole 1\n\
             cpole pole vss {cpole}\n\
             ebuffer gout vss pole vss 1\n\
             c1 inn gout {unit}p\n\
             c2 inn c2b {unit}p\n\
             bs1 gout inn i = v(gout, inn) * v(reset, vss) / ({{vdd}} * 1e6)\n\
             bs2 gout c2b i = v(gout, c2b) * v(fbsel, vss) / ({{vdd}} * 1e3)\n\
             bs3 vpark c2b i = v(vpark, c2b) * (1 - v(fbsel, vss) / {{vdd}}) / 1e3\n\
             bs4 gout held i = v(gout, held) * (1e-15 + v(sample, vss) / ({{vdd}} * 1e5))\n\
             c3 held vss 2p\n\
             bout out vss v = v(held, vss) + {OFFSET_V} + {bump} + {extra}\n\
             .ends channel",
            unit = self.unit_pf,
            cpole = 1.0 / (2.0 * std::f64::consts::PI * 1e3),
            glitch = self.glitch,
            bump = self.bump,
            extra = self.extra,
        )
    }

    fn run(&self, name: &str) -> Printed {
        run(name, &deck("benches/channel_inl.sp", &self.model()), false)
    }
}

/// Held level of staircase point `point` (0 is the top step, 11 the static drive) with the
/// linear model at 0.5 pF, where the gain read with A2's offset sets the top step a little low.
fn level(point: usize) -> f64 {
    let span = 2.9 / (1.0 + OFFSET_V / 2.0);
    0.2 + span * (11 - point) as f64 / 11.0
}

/// A deviation of `volts` at staircase point `point`, while FBSEL is low, high or either.
fn at_point(point: usize, volts: f64, fbsel: &str) -> String {
    let setting = match fbsel {
        "low" => "(1 - v(fbsel, vss) / {vdd})",
        "high" => "(v(fbsel, vss) / {vdd})",
        _ => "1",
    };
    format!("({volts} * {setting} * (abs(v(held, vss) - {:.6}) < 0.05 ? 1 : 0))", level(point))
}

fn percent(volts: f64) -> f64 {
    volts / 2.9 * 100.0
}

fn assert_near(name: &str, value: f64, expected: f64, tolerance: f64) {
    assert!((value - expected).abs() <= tolerance, "{name} = {value}, expected {expected} within {tolerance}");
}

#[test]
fn linear_channel_reads_no_deviation_and_spans_the_range() {
    let printed = Channel::linear().run("inl_linear");
    assert!(printed.one("inl_pct") < 1e-4, "{}", printed.text);
    assert_near("gain_fbsel0", printed.one("gain_fbsel0"), read_gain(0.5, false), 1e-4);
    assert_near("gain_fbsel1", printed.one("gain_fbsel1"), read_gain(0.5, true), 1e-4);

    // the static reading carries A2's offset, and the top end the offset's share of the gain
    for value in printed.all("stair_bottom_v") {
        assert_near("stair_bottom_v", value, 0.2 + OFFSET_V, 1e-4);
    }
    assert_eq!(printed.all("stair_top_v").len(), 2, "{}", printed.text);
    for value in printed.all("stair_top_v") {
        assert_near("stair_top_v", value, level(0) + OFFSET_V, 1e-4);
    }
}

#[test]
fn staircase_follows_the_measured_gain() {
    // 10 % less feedback, as at the fast cap corners: a staircase set for 0.5 pF would reach 3.42 V
    let printed = Channel { unit_pf: 0.45, ..Channel::linear() }.run("inl_fast_caps");
    assert_near("gain_fbsel0", printed.one("gain_fbsel0"), read_gain(0.45, false), 1e-4);
    assert_near("gain_fbsel1", printed.one("gain_fbsel1"), read_gain(0.45, true), 1e-4);
    for value in printed.all("stair_top_v") {
        assert_near("stair_top_v", value, 3.1, 5e-3);
    }

    // 10 % more, as at the slow corners, where it would fall short at 2.84 V
    let printed = Channel { unit_pf: 0.55, ..Channel::linear() }.run("inl_slow_caps");
    for value in printed.all("stair_top_v") {
        assert_near("stair_top_v", value, 3.1, 5e-3);
    }
    assert!(printed.one("inl_pct") < 1e-4, "{}", printed.text);
}

#[test]
fn deviation_just_past_the_limit_reads_past_it() {
    // 3.045 mV at one point is 0.105 % of 2.9 V, and 2.755 mV is 0.095 %
    for (name, volts) in [("inl_past", 3.045e-3), ("inl_inside", 2.755e-3), ("inl_past_negative", -3.045e-3)] {
        let printed = Channel::with_bump(at_point(5, volts, "either")).run(name);
        assert_near("inl_pct", printed.one("inl_pct"), percent(volts.abs()), 1e-4);
        assert_near("inl_fbsel0_pct", printed.one("inl_fbsel0_pct"), percent(volts.abs()), 1e-4);
        assert_near("inl_fbsel1_pct", printed.one("inl_fbsel1_pct"), percent(volts.abs()), 1e-4);
    }
}

#[test]
fn worst_setting_is_picked_in_both_orders() {
    let bump = format!("{} + {}", at_point(5, 2e-3, "low"), at_point(5, 3e-3, "high"));
    let printed = Channel::with_bump(bump).run("inl_worse_high");
    assert_near("inl_fbsel0_pct", printed.one("inl_fbsel0_pct"), percent(2e-3), 1e-4);
    assert_near("inl_fbsel1_pct", printed.one("inl_fbsel1_pct"), percent(3e-3), 1e-4);
    assert_near("inl_pct", printed.one("inl_pct"), percent(3e-3), 1e-4);

    let bump = format!("{} + {}", at_point(5, 3e-3, "low"), at_point(5, 2e-3, "high"));
    let printed = Channel::with_bump(bump).run("inl_worse_low");
    assert_near("inl_fbsel0_pct", printed.one("inl_fbsel0_pct"), percent(3e-3), 1e-4);
    assert_near("inl_fbsel1_pct", printed.one("inl_fbsel1_pct"), percent(2e-3), 1e-4);
    assert_near("inl_pct", printed.one("inl_pct"), percent(3e-3), 1e-4);
}

#[test]
fn worst_point_is_picked_in_both_orders() {
    let bump = format!("{} + {}", at_point(2, 2e-3, "either"), at_point(8, -3e-3, "either"));
    let printed = Channel::with_bump(bump).run("inl_worse_lower");
    assert_near("inl_pct", printed.one("inl_pct"), percent(3e-3), 1e-4);

    let bump = format!("{} + {}", at_point(2, -3e-3, "either"), at_point(8, 2e-3, "either"));
    let printed = Channel::with_bump(bump).run("inl_worse_upper");
    assert_near("inl_pct", printed.one("inl_pct"), percent(3e-3), 1e-4);
}

#[test]
fn inn_extremes_cover_every_transient() {
    // with FBSEL low only, a rise of 0.5 V during the second cycle's reset, which the gain
    // cycle's transient holds too, and a dip of 0.3 V during the static cycle's reset
    let pulse = |volts: f64, start: &str, end: &str| {
        format!("{volts} * min(1, max(0, (time - {start}) / 5u)) * min(1, max(0, ({end} - time) / 5u))")
    };
    let glitch = format!(
        "({} + {}) * (1 - v(fbsel, vss) / {{vdd}})",
        pulse(0.5, "92u", "112u"),
        pulse(-0.3, "1.092m", "1.112m")
    );
    let printed = Channel { glitch, ..Channel::linear() }.run("inl_inn_extremes");
    // A1's reset loop follows the 5 us ramps with a few millivolts of overshoot
    assert_near("inn_max", printed.one("inn_max"), 0.7, 0.02);
    assert_near("inn_min", printed.one("inn_min"), -0.1, 0.02);
    assert!(printed.one("inl_pct") < 1e-4, "{}", printed.text);
}

#[test]
fn missing_reading_prints_no_worst_case() {
    // the model cannot be solved after 1.2 ms, so each staircase's static point is missing
    let extra = "(time < 1.2m ? 0 : ln(1.2m - time))".to_string();
    let printed = Channel { extra, ..Channel::linear() }.run("inl_missing");
    for name in ["inl_pct", "inn_min", "inn_max", "inl_fbsel0_pct", "inl_fbsel1_pct", "stair_bottom_v", "stair_top_v"] {
        assert!(!printed.has(name), "{name} printed\n{}", printed.text);
    }
    assert!(printed.text.contains("no worst-case figures printed"), "{}", printed.text);
}

// supply-current bench

/// A behavioural channel that draws `base` plus `slope` per volt of VMID from vdd, sinks the
/// reference in 100 kOhm, and feeds `first` and `second` amperes into the bias inputs of two
/// op-amps that are only a kit NMOS diode at ibias. The bench's replicas are the same
/// op-amp. `extra` is added to the drawn current.
fn supply_model(base: f64, slope: f64, first: f64, second: f64, extra: &str) -> String {
    format!(
        ".lib cornerMOShv.lib mos_tt\n\
         .subckt opamp inp inn out ibias vdd vss\n\
         xbn ibias ibias vss vss sg13_hv_nmos w=9.98u l=5u ng=1 m=1\n\
         .ends opamp\n\
         .subckt channel vdd vss ibias vmid vpark inn gout out reset sample fbsel\n\
         rreference ibias vss 100k\n\
         bload vdd vss i = {base} + {slope} * v(vmid, vss) + {extra}\n\
         ifirst vdd ib1 {first}\n\
         isecond vdd ib2 {second}\n\
         xa1 vss a1_inn a1_out ib1 vdd vss opamp\n\
         xa2 vss a2_inn a2_out ib2 vdd vss opamp\n\
         einn inn vss vmid vss 1\n\
         egout gout vss vmid vss 1\n\
         eout out vss vmid vss 1\n\
         .ends channel"
    )
}

fn supply_run(name: &str, model: &str) -> Printed {
    run(name, &deck("benches/channel_idd.sp", model), true)
}

#[test]
fn supply_current_is_printed_at_each_level_in_order() {
    // 10 uA of reference, 20 uA of bias and 100 uA + 87.4 uA/V: 401 uA at 3.1 V, just past 400 uA
    let printed = supply_run("idd_levels", &supply_model(100e-6, 87.4e-6, 9.5e-6, 10.5e-6, "0"));
    let idd = printed.all("idd");
    assert_eq!(idd.len(), 3, "{}", printed.text);
    for (value, vmid) in idd.iter().zip([0.2, 1.65, 3.1]) {
        assert_near("idd", *value, 130e-6 + 87.4e-6 * vmid, 1e-9);
    }
    assert!(idd[2] > 400e-6);
    assert_near("inn_min", printed.one("inn_min"), 0.2, 1e-6);
    assert_near("inn_max", printed.one("inn_max"), 3.1, 1e-6);
}

#[test]
fn bias_currents_are_told_apart_in_both_orders() {
    for (name, first, second) in [("idd_bias_first_low", 9.5e-6, 10.5e-6), ("idd_bias_first_high", 10.5e-6, 9.5e-6)] {
        let printed = supply_run(name, &supply_model(100e-6, 0.0, first, second, "0"));
        assert_eq!(printed.all("bias_a1").len(), 3, "{}", printed.text);
        for value in printed.all("bias_a1") {
            assert_near("bias_a1", value, first, 1e-9);
        }
        for value in printed.all("bias_a2") {
            assert_near("bias_a2", value, second, 1e-9);
        }
    }
}

#[test]
fn sweep_that_stops_short_prints_no_current() {
    // the model cannot be solved above 3.0 V, so the 3.1 V level is missing
    let printed = supply_run("idd_short", &supply_model(100e-6, 0.0, 10e-6, 10e-6, "1u * ln(3.0 - v(vmid, vss))"));
    for name in ["idd", "bias_a1", "bias_a2", "inn_min", "inn_max"] {
        assert!(!printed.has(name), "{name} printed\n{}", printed.text);
    }
    assert!(printed.text.contains("the sweep did not reach 3.1 V"), "{}", printed.text);
}
