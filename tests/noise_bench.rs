//! The arithmetic of benches/channel_noise.sp: the whole deck around a behavioural channel
//! whose noise terms have closed forms. A1's noise is the thermal noise of a resistor in
//! series with its input, A2's is that of a resistor into the 10 pF load, and a known
//! pattern added to the held output stands for the random readings, so that the printed
//! rms, its two standard errors, the quadrature sum and the dynamic range can be checked.
//! The bench's S1 current is switched off there, because its frozen noise is a draw. The
//! slot writer, benches/noise_slots.sh, refuses a template it cannot fill, and the slots it
//! writes keep off the control edges and end where reset and sample open.

mod common;

use std::collections::HashMap;
use std::path::PathBuf;
use std::process::Command;

use leasizer::gmid::sweep;

const BENCH: &str = "benches/channel_noise.sp";

/// kT at 27 C, the temperature of ngspice without a .temp line
const KT: f64 = 1.380649e-23 * 300.15;
/// the 2.9 V span as a sine, in V rms
const FULL_SCALE_RMS: f64 = 2.9 / (2.0 * std::f64::consts::SQRT_2);

/// Every value printed under each name, in order, and the whole log.
struct Printed {
    figures: HashMap<String, Vec<f64>>,
    text: String,
}

impl Printed {
    fn all(&self, name: &str) -> Vec<f64> {
        self.figures.get(name).cloned().unwrap_or_default()
    }

    fn one(&self, name: &str) -> f64 {
        match self.all(name).as_slice() {
            [value] => *value,
            other => panic!("{name} printed as {other:?}, not once\n{}", self.text),
        }
    }

    fn has(&self, name: &str) -> bool {
        self.figures.contains_key(name)
    }
}

/// A behavioural channel with the cell's ports. Its S1 is 1 MOhm while reset is high.
struct Channel {
    /// resistor in series with A1's input, whose noise is A1's
    a1_ohm: f64,
    /// resistor from A2 into out, whose noise with the 10 pF load is A2's
    a2_ohm: f64,
    /// the held output moves by +pattern and -pattern in turn, and by twice that at 1 pF
    pattern: f64,
    /// inn's dip in the 0.5 pF and the 1 pF setting, in volts
    dips: (f64, f64),
    /// added to A2's output, for a model that cannot be solved
    extra: String,
}

impl Channel {
    fn quiet(pattern: f64) -> Channel {
        Channel { a1_ohm: 10.0, a2_ohm: 1e3, pattern, dips: (0.0, 0.0), extra: "0".into() }
    }

    fn model(&self) -> String {
        format!(
            ".subckt channel vdd vss ibias vmid vpark inn gout out reset sample fbsel\n\
             rbias ibias vss 100k\n\
             * A1: gain 1e6 with a pole at 10 Hz, its input behind a resistor\n\
             ra1 vmid quiet_input {a1}\n\
             vdip dip vss pulse(0 1 60u 1u 1u 1u 100u)\n\
             btarget target vss v = v(quiet_input, vss) - v(dip, vss) * ({dip_low} + ({dip_high} - {dip_low}) * v(fbsel, vss) / v(vdd, vss))\n\
             ea1 first vss target inn 1e6\n\
             rpole first pole 1\n\
             cpole pole vss 15.9m\n\
             ebuffer gout vss pole vss 1\n\
             * switches: conductances set by their controls\n\
             bs1 gout inn i = v(gout, inn) * v(reset, vss) / (v(vdd, vss) * 1e6)\n\
             bs2 gout c2b i = v(gout, c2b) * v(fbsel, vss) / (v(vdd, vss) * 1e3)\n\
             bs3 vpark c2b i = v(vpark, c2b) * (1 - v(fbsel, vss) / v(vdd, vss)) / 1e3\n\
             bs4 gout held i = v(gout, held) * (1e-15 + v(sample, vss) / (v(vdd, vss) * 1e5))\n\
             c1 inn gout 0.5p\n\
             c2 inn c2b 0.5p\n\
             c3 held vss 2p\n\
             * A2: a follower that adds the pattern, behind a resistor\n\
             vpattern pattern vss pulse(-1 1 100u 10n 10n 99.98u 200u)\n\
             ba2 follower vss v = v(held, vss) + {pattern} * v(pattern, vss) * (1 + v(fbsel, vss) / v(vdd, vss)) + {extra}\n\
             ra2 follower out {a2}\n\
             .ends channel\n",
            a1 = self.a1_ohm,
            a2 = self.a2_ohm,
            pattern = self.pattern,
            dip_low = self.dips.0,
            dip_high = self.dips.1,
            extra = self.extra,
        )
    }

    /// Runs the bench as it is around the model, with `cycles` at the two settings.
    fn run(&self, name: &str, cycles: (u32, u32)) -> Printed {
        let bench = std::fs::read_to_string(BENCH).expect("the noise bench");
        let (_, body) = bench.split_once('\n').expect("the bench has a title line");
        let body = set_param(&set_param(body, "cycles_low", cycles.0), "cycles_high", cycles.1);
        let s1_on = "alter vs1_scale dc = $&s1_scale";
        assert_eq!(body.matches(s1_on).count(), 1, "the bench sets S1's source once");
        let body = body.replace(s1_on, "alter vs1_scale dc = 0");
        let deck = format!("* noise bench around a behavioural channel\n{}.param vdd=3.3\n.option seed=1\n{body}", self.model());
        let folder = PathBuf::from("target/test-runs").join(name);
        std::fs::create_dir_all(&folder).unwrap();
        std::fs::write(folder.join("deck.sp"), deck).unwrap();
        let output = Command::new(sweep::ngspice())
            .args(["-b", "deck.sp"])
            .current_dir(&folder)
            .env("OMP_NUM_THREADS", "1")
            .output()
            .expect("ngspice runs");
        let text = String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr);
        Printed { figures: common::printed_figures(&text), text }
    }
}

/// The bench with one of its .param lines set to `value`; the line must be there.
fn set_param(body: &str, name: &str, value: u32) -> String {
    let prefix = format!(".param {name} = ");
    let line = body.lines().find(|line| line.starts_with(&prefix)).unwrap_or_else(|| panic!("the bench has no '{prefix}' line"));
    body.replacen(line, &format!("{prefix}{value}"), 1)
}

/// The alternating pattern's rms over `cycles` readings about their mean, raised by two
/// standard errors.
fn pattern_raised(pattern: f64, cycles: u32) -> f64 {
    let count = cycles as f64;
    let mean = if cycles % 2 == 0 { 0.0 } else { pattern / count };
    let sum: f64 = (0..cycles).map(|cycle| if cycle % 2 == 0 { pattern } else { -pattern }).map(|value: f64| (value - mean).powi(2)).sum();
    (sum / (count - 1.0)).sqrt() * (1.0 + 2.0 / (2.0 * count).sqrt())
}

/// A2's noise at out: a resistor into 10 pF, integrated from 1 Hz to `top`.
fn resistor_into_load(ohm: f64, top: f64) -> f64 {
    let pole = 1.0 / (2.0 * std::f64::consts::PI * ohm * 10e-12);
    (KT / 10e-12 * 2.0 / std::f64::consts::PI * ((top / pole).atan() - (1.0 / pole).atan())).sqrt()
}

fn assert_near(name: &str, printed: f64, expected: f64, relative: f64) {
    assert!((printed / expected - 1.0).abs() < relative, "{name}: printed {printed:e}, expected {expected:e}");
}

#[test]
fn every_term_and_the_total_follow_their_closed_forms() {
    let pattern = 200e-6;
    let channel = Channel::quiet(pattern);
    let printed = channel.run("noise_terms", (32, 16));

    // A1's white density and the injection gain 1 + (Cx + Cstray + C2) / C1, then 1 + (Cx + Cstray) / (C1 + C2)
    for density in printed.all("a1_white") {
        assert_near("a1_white", density, (4.0 * KT * channel.a1_ohm).sqrt(), 0.01);
    }
    let gains = printed.all("injection_gain");
    assert_eq!(gains.len(), 2, "{}", printed.text);
    assert_near("injection_gain at 0.5 pF", gains[0], 8.0, 0.002);
    assert_near("injection_gain at 1 pF", gains[1], 4.0, 0.002);
    assert_near("s1_ohm", printed.one("s1_ohm"), 1e6, 0.002);
    assert_near("s1_density", printed.one("s1_density"), (4.0 * KT / 1e6).sqrt(), 0.002);

    // the hold's 2 pF, kT/C3, and A2 up to 100 MHz and up to 1 MHz
    for capacitance in printed.all("hold_c") {
        assert_near("hold_c", capacitance, 2e-12, 0.002);
    }
    let ktc = (KT / 2e-12).sqrt();
    assert_near("vn_ktc", printed.one("vn_ktc"), ktc, 0.003);
    assert_near("vn_ktc_fb1p", printed.one("vn_ktc_fb1p"), ktc, 0.003);
    let a2 = resistor_into_load(channel.a2_ohm, 100e6);
    let a2_1m = resistor_into_load(channel.a2_ohm, 1e6);
    assert_near("vn_a2", printed.one("vn_a2"), a2, 0.02);
    assert_near("vn_a2_fb1p", printed.one("vn_a2_fb1p"), a2, 0.02);
    assert_near("vn_a2_1m", printed.one("vn_a2_1m"), a2_1m, 0.02);
    assert_near("vn_a2_1m_fb1p", printed.one("vn_a2_1m_fb1p"), a2_1m, 0.02);

    // the readings: the pattern at 0.5 pF over 32 cycles, twice the pattern at 1 pF over 16
    let held = pattern_raised(pattern, 32);
    let held_high = pattern_raised(2.0 * pattern, 16);
    // the solver's own error moves each reading by some microvolts at reltol 1e-4
    assert_near("vn_held", printed.one("vn_held"), held, 0.005);
    assert_near("vn_held_fb1p", printed.one("vn_held_fb1p"), held_high, 0.005);
    let total = (held * held + ktc * ktc + a2 * a2).sqrt();
    let total_high = (held_high * held_high + ktc * ktc + a2 * a2).sqrt();
    assert_near("vn_rms", printed.one("vn_rms"), total, 0.005);
    assert_near("vn_rms_fb1p", printed.one("vn_rms_fb1p"), total_high, 0.005);
    let ranges = printed.all("dr_db");
    assert_eq!(ranges.len(), 2, "{}", printed.text);
    assert!((ranges[0] - 20.0 * (FULL_SCALE_RMS / printed.one("vn_rms")).log10()).abs() < 1e-4, "{ranges:?}");
    assert!((ranges[1] - 20.0 * (FULL_SCALE_RMS / printed.one("vn_rms_fb1p")).log10()).abs() < 1e-4, "{ranges:?}");
    assert!(printed.has("inn_min") && printed.has("inn_max"), "{}", printed.text);
}

#[test]
fn a_channel_just_past_the_row_prints_just_past_it() {
    // 395.5 uV of pattern with kT/C3 and A2 gives 505 uV, and 388 uV gives 495 uV
    for (pattern, above) in [(395.5e-6, true), (388.0e-6, false)] {
        let channel = Channel::quiet(pattern);
        let printed = channel.run(if above { "noise_above" } else { "noise_below" }, (32, 2));
        let held = pattern_raised(pattern, 32);
        let ktc = (KT / 2e-12).sqrt();
        let a2 = resistor_into_load(channel.a2_ohm, 100e6);
        let total = (held * held + ktc * ktc + a2 * a2).sqrt();
        assert_near("vn_rms", printed.one("vn_rms"), total, 0.005);
        assert_eq!(printed.one("vn_rms") > 500e-6, above, "{total:e}");
    }
}

#[test]
fn inn_range_is_the_worst_of_both_settings_in_either_order() {
    for (dips, name) in [((0.3, 0.1), "noise_dip_low"), ((0.1, 0.3), "noise_dip_high")] {
        let channel = Channel { dips, ..Channel::quiet(0.0) };
        let printed = channel.run(name, (4, 4));
        // A1 follows the 1 us dip within a few millivolts, and the drive's rising edge
        // lifts inn by about 30 mV while reset is open
        let lowest = printed.one("inn_min");
        assert!((lowest - 0.2).abs() < 0.01, "{name}: inn_min {lowest}\n{}", printed.text);
        let highest = printed.one("inn_max");
        assert!(highest > 0.5 && highest < 0.55, "{name}: inn_max {highest}");
    }
}

#[test]
fn a_setting_that_stops_prints_none_of_its_figures() {
    // the model cannot be solved after 0.3 ms at the 1 pF setting
    let extra = "(v(fbsel, vss) < 1.65 ? 0 : (time < 0.3m ? 0 : ln(0.3m - time)))".to_string();
    let printed = Channel { extra, ..Channel::quiet(100e-6) }.run("noise_stops", (4, 4));
    assert!(printed.has("vn_rms"), "{}", printed.text);
    for name in ["vn_rms_fb1p", "vn_held_fb1p", "inn_min", "inn_max"] {
        assert!(!printed.has(name), "{name} printed\n{}", printed.text);
    }
    assert_eq!(printed.all("dr_db").len(), 1, "{}", printed.text);
    assert!(printed.text.contains("the transient of setting 1 did not finish"), "{}", printed.text);
}

#[test]
fn one_cycle_is_refused() {
    let printed = Channel::quiet(100e-6).run("noise_one_cycle", (1, 2));
    assert!(!printed.has("vn_rms"), "{}", printed.text);
    assert!(printed.has("vn_rms_fb1p"), "{}", printed.text);
    assert!(printed.text.contains("setting 0 needs at least two cycles"), "{}", printed.text);
    assert!(!printed.has("inn_min"), "{}", printed.text);
}

#[test]
fn a_missing_cycle_line_fails() {
    let result = std::panic::catch_unwind(|| set_param("* deck\n.param cycles = 3\n", "cycles_low", 4));
    assert!(result.is_err());
}

/// benches/noise_slots.sh on `template`, its exit status and output.
fn write_slots(template: &str) -> (bool, String) {
    let output = Command::new("sh").args(["benches/noise_slots.sh", template]).output().expect("sh runs");
    (output.status.success(), String::from_utf8_lossy(&output.stdout).to_string())
}

#[test]
fn the_slot_writer_refuses_a_missing_or_unmarked_template() {
    assert!(!write_slots("tests/cases/no_such_template.in").0);
    let folder = PathBuf::from("target/test-runs/noise_slots_unmarked");
    std::fs::create_dir_all(&folder).unwrap();
    let unmarked = folder.join("unmarked.in");
    std::fs::write(&unmarked, "* a bench without the marker\nr1 a 0 1k\n.end\n").unwrap();
    assert!(!write_slots(unmarked.to_str().unwrap()).0);
    let twice = folder.join("twice.in");
    std::fs::write(&twice, "* a bench with two markers\n* @slots\n* @slots\n.end\n").unwrap();
    assert!(!write_slots(twice.to_str().unwrap()).0);
}

/// Opening times in ns of the slot sources in `deck`, and each gate's (from, to) in ns.
fn slot_times(deck: &str) -> (Vec<f64>, Vec<(f64, f64)>) {
    let nanoseconds = |text: &str| text.trim_end_matches('n').parse::<f64>().unwrap_or_else(|_| panic!("not a time: {text}"));
    let opens = deck
        .lines()
        .filter(|line| line.starts_with('v') && line.contains("trrandom(2 100u "))
        .map(|line| nanoseconds(line.split("trrandom(2 100u ").nth(1).unwrap().split(' ').next().unwrap()))
        .collect();
    let gates = deck
        .lines()
        .filter(|line| line.starts_with('b') && line.contains("floor(time / 100u)"))
        .map(|line| {
            let from = line.split(") > ").nth(1).unwrap().split(')').next().unwrap();
            let to = line.split(") <= ").nth(1).unwrap().split(')').next().unwrap();
            (nanoseconds(from), nanoseconds(to))
        })
        .collect();
    (opens, gates)
}

#[test]
fn every_slot_opens_off_the_control_lattice_and_its_gate_spans_it() {
    let (ok, deck) = write_slots("benches/channel_noise.in");
    assert!(ok);
    let (opens, gates) = slot_times(&deck);
    // 25 slots each for A1 and S1 and 37 for the 100 kHz section before reset opens, 26
    // and 38 before sample opens, and the two closing steps
    assert_eq!(opens.len(), 25 + 25 + 37 + 26 + 38 + 2);
    assert_eq!(gates.len(), 25 + 25 + 37 + 26 + 38);
    for open in &opens {
        let past_lattice = open.rem_euclid(50.0);
        assert!((past_lattice - 12.3).abs() < 1e-6, "a slot opens at {open} ns");
        // and at least 62.3 ns from every edge of reset, sample and the drive in the cycle
        let edges = [500.0, 4_950.0, 5_050.0, 9_950.0, 10_050.0, 39_950.0, 40_050.0, 49_500.0, 50_500.0, 69_950.0, 70_050.0, 79_950.0, 80_050.0, 99_500.0];
        let phase = open.rem_euclid(100_000.0);
        assert!(edges.iter().all(|edge| (phase - edge).abs() > 62.0), "a slot opens at {open} ns");
    }
    for (from, to) in &gates {
        assert!(opens.iter().any(|open| (from - open - 0.001).abs() < 1e-6), "a gate from {from} ns");
        assert!(opens.iter().any(|open| (to - open - 0.001).abs() < 1e-6), "a gate to {to} ns");
        let width = to - from;
        assert!((width - 400.0).abs() < 1e-6, "a gate of {width} ns");
    }
    // the reset window ends as reset opens and the sample window as sample opens
    let last = |from: f64, to: f64| gates.iter().filter(|gate| gate.0 >= from && gate.1 <= to).map(|gate| gate.1).fold(0.0, f64::max);
    assert!((last(10_000.0, 45_000.0) - 40_112.301).abs() < 1e-6);
    assert!((last(60_000.0, 90_000.0) - 80_112.301).abs() < 1e-6);
}
