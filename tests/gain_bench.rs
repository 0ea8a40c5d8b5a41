//! The arithmetic of benches/channel_gain.sp: the whole deck around a behavioural
//! channel of ideal switches, capacitors of chosen value and near-ideal amplifiers, whose
//! readings have a closed form. A case just past each limit must print a figure just past
//! it, and a transient that fails must leave its figures unprinted.

mod common;

use std::collections::HashMap;

const REFERENCE_PF: f64 = 0.5;
const SENSORS_PF: [f64; 2] = [0.998, 1.103];
/// printed figures agree with the closed form within this, in percentage points
const TOLERANCE: f64 = 0.003;

/// A behavioural channel with the cell's ports.
struct Model {
    c1_pf: f64,
    c2_pf: f64,
    /// A1's input offset and A2's output offset, in volts
    offsets: (f64, f64),
    /// A2's output is held + k (held - 0.5 V)^2
    curvature: f64,
    /// extra lines inside the cell
    extra: &'static str,
}

impl Model {
    fn exact() -> Model {
        Model { c1_pf: 0.5, c2_pf: 0.5, offsets: (0.0, 0.0), curvature: 0.0, extra: "" }
    }

    fn cell(&self) -> String {
        let (offset1, offset2) = self.offsets;
        format!(
            ".subckt channel vdd vss ibias vmid vpark inn gout out reset sample fbsel\n\
             rbias ibias vss 100k\n\
             * A1: gain 1e6 with a pole at 10 Hz, buffered\n\
             voffset1 shifted vmid {offset1}\n\
             ea1 a1 vss shifted inn 1e6\n\
             rpole a1 b1 1\n\
             cpole b1 vss 15.9m\n\
             ebuffer gout vss b1 vss 1\n\
             * switches: conductances set by their controls\n\
             bs1 gout inn i = v(gout, inn) * v(reset, vss) / (v(vdd, vss) * 10k)\n\
             bs2 gout c2b i = v(gout, c2b) * v(fbsel, vss) / (v(vdd, vss) * 1k)\n\
             bs3 vpark c2b i = v(vpark, c2b) * (1 - v(fbsel, vss) / v(vdd, vss)) / 1k\n\
             bs4 gout held i = v(gout, held) * v(sample, vss) / (v(vdd, vss) * 100k)\n\
             c1 inn gout {c1}p\n\
             c2 inn c2b {c2}p\n\
             c3 held vss 2p\n\
             * A2: follower with an offset and a bend\n\
             ba2 out vss v = v(held, vss) + {offset2} + {curvature} * (v(held, vss) - 0.5) * (v(held, vss) - 0.5)\n\
             {extra}\n\
             .ends channel\n",
            c1 = self.c1_pf,
            c2 = self.c2_pf,
            curvature = self.curvature,
            extra = self.extra,
        )
    }

    /// Reading of a sensor at the low (0.5 pF) or high setting for the 1 V step.
    fn reading(&self, sensor_pf: f64, high: bool) -> f64 {
        let feedback = if high { self.c1_pf + self.c2_pf } else { self.c1_pf };
        let gain = sensor_pf / feedback;
        gain + self.curvature * gain * gain
    }
}

/// The figures in the order the bench prints them.
#[derive(Debug, Default)]
struct Figures {
    values: HashMap<String, Vec<f64>>,
    text: String,
}

impl Figures {
    fn get(&self, name: &str) -> &[f64] {
        self.values.get(name).map(Vec::as_slice).unwrap_or(&[])
    }
}

fn run(name: &str, model: &Model) -> Figures {
    let bench = std::fs::read_to_string("benches/channel_gain.sp").expect("benches/channel_gain.sp");
    let (_, body) = bench.split_once('\n').expect("the bench has a title line");
    let deck = format!("* gain bench around a behavioural channel\n.param vdd=3.3\n{}{body}", model.cell());
    let text = common::ngspice_output(name, &deck);
    let mut figures = Figures::default();
    for line in text.lines() {
        let Some((name, value)) = line.split_once(" = ") else { continue };
        if let Ok(value) = value.trim().parse::<f64>() {
            figures.values.entry(name.trim().to_string()).or_default().push(value);
        }
    }
    figures.text = text;
    figures
}

/// cx_error_pct, cal_error_pct and ratio_error_pct by the closed form, in print order.
fn expected(model: &Model) -> (Vec<f64>, Vec<f64>, Vec<f64>) {
    let percent = |ratio: f64| 100.0 * (ratio - 1.0).abs();
    let (mut cx, mut cal, mut ratio) = (Vec::new(), Vec::new(), Vec::new());
    for sensor in [REFERENCE_PF].into_iter().chain(SENSORS_PF) {
        for (high, nominal) in [(false, 0.5), (true, 1.0)] {
            cx.push(percent(model.reading(sensor, high) * nominal / sensor));
            if sensor != REFERENCE_PF {
                cal.push(percent(REFERENCE_PF * model.reading(sensor, high) / model.reading(REFERENCE_PF, high) / sensor));
            }
        }
        ratio.push(percent(model.reading(sensor, false) / model.reading(sensor, true) / 2.0));
    }
    (cx, cal, ratio)
}

fn assert_figures(figures: &Figures, model: &Model) {
    let (cx, cal, ratio) = expected(model);
    for (name, values) in [("cx_error_pct", cx), ("cal_error_pct", cal), ("ratio_error_pct", ratio)] {
        let printed = figures.get(name);
        assert_eq!(printed.len(), values.len(), "{name}: {printed:?}\n{}", figures.text);
        for (printed, value) in printed.iter().zip(&values) {
            assert!((printed - value).abs() < TOLERANCE, "{name} {printed} against {value} from the closed form");
        }
    }
}

#[test]
fn offsets_drop_out_of_every_reading() {
    // the second review's case 2: 2.5 mV in each op-amp left 1.103 pF calibrated 0.54 % low
    // before the static reading was taken off
    let model = Model { offsets: (2.5e-3, 2.5e-3), ..Model::exact() };
    let figures = run("gain_offsets", &model);
    assert_figures(&figures, &model);
    assert!(figures.get("cal_error_pct").iter().all(|error| *error < TOLERANCE), "{:?}", figures.get("cal_error_pct"));

    // inn is held near vmid plus A1's offset, and dips at each falling edge
    let (low, high) = (figures.get("inn_min"), figures.get("inn_max"));
    assert!(low.len() == 1 && high.len() == 1, "{}", figures.text);
    assert!(low[0] < 0.5025 && high[0] > 0.5025 && low[0] > 0.4 && high[0] < 0.6, "inn from {low:?} to {high:?}");
}

#[test]
fn feedback_just_past_the_uncalibrated_limit() {
    // both halves 1.05 % small read every sensor 1.05 % high, past the 1 % row
    let model = Model { c1_pf: 0.5 / 1.0105, c2_pf: 0.5 / 1.0105, ..Model::exact() };
    let figures = run("gain_feedback_small", &model);
    assert_figures(&figures, &model);
    assert!(figures.get("cx_error_pct").iter().all(|error| *error > 1.0), "{:?}", figures.get("cx_error_pct"));
}

#[test]
fn gain_ratio_just_past_its_limit() {
    // C2 0.42 % large makes the ratio 2.0042, 0.21 % off against the 0.2 % row
    let model = Model { c2_pf: 0.5 * 1.0042, ..Model::exact() };
    let figures = run("gain_ratio_off", &model);
    assert_figures(&figures, &model);
    assert!(figures.get("ratio_error_pct").iter().all(|error| *error > 0.2), "{:?}", figures.get("ratio_error_pct"));
}

#[test]
fn bent_follower_just_past_the_calibrated_limit() {
    // a reading of g + k g^2 calibrates 1.103 pF at 0.5 pF feedback 0.52 % high, past 0.5 %,
    // and the others inside
    let model = Model { curvature: 0.004329, ..Model::exact() };
    let figures = run("gain_bent", &model);
    assert_figures(&figures, &model);
    let calibrated = figures.get("cal_error_pct");
    assert!(calibrated[2] > 0.5 && calibrated.iter().filter(|error| **error > 0.5).count() == 1, "{calibrated:?}");
}

#[test]
fn transient_that_stops_leaves_its_figures_unprinted() {
    // the node fail loses its only conductance once gout passes 2.6 V, which only 1.103 pF
    // at 0.5 pF feedback reaches (2.706 V), so that transient ends at about 150 us
    let model = Model {
        extra: "bfail fail vss i = v(fail, vss) * (v(gout, vss) > 2.6 ? 0 : 1e-3) - (v(gout, vss) > 2.6 ? 1e-3 : 0)",
        ..Model::exact()
    };
    let figures = run("gain_stops", &model);
    assert!(figures.text.contains("the transient of 1.103e-12 F did not finish"), "{}", figures.text);
    assert_eq!(figures.get("cx_error_pct").len(), 4, "{:?}", figures.get("cx_error_pct"));
    assert_eq!(figures.get("cal_error_pct").len(), 2, "{:?}", figures.get("cal_error_pct"));
    assert_eq!(figures.get("ratio_error_pct").len(), 2, "{:?}", figures.get("ratio_error_pct"));
    assert!(figures.get("inn_min").is_empty() && figures.get("inn_max").is_empty(), "{}", figures.text);
}

#[test]
fn operating_point_that_fails_leaves_no_reading_of_another_run() {
    // with fbsel high at the start, which only the two sensors' transients have, the node
    // fail has no solution at the operating point, so both transients fail before their first
    // point and only the reference's figures are printed
    let model = Model {
        extra: "bfail fail vss i = (v(fbsel, vss) > 1.65 && time < 1e-9) ? 1e-3 * exp(-400 * v(fail, vss)) : 0\n\
                rfail fail vss 1k\n\
                cfail fail vss 1p",
        ..Model::exact()
    };
    let figures = run("gain_no_start", &model);
    assert!(figures.text.contains("the transient of 998e-15 F did not finish"), "{}", figures.text);
    assert_eq!(figures.get("cx_error_pct").len(), 2, "{:?}", figures.get("cx_error_pct"));
    assert!(figures.get("cal_error_pct").is_empty(), "{:?}", figures.get("cal_error_pct"));
    assert_eq!(figures.get("ratio_error_pct").len(), 1, "{:?}", figures.get("ratio_error_pct"));
    assert!(figures.get("inn_min").is_empty() && figures.get("inn_max").is_empty(), "{}", figures.text);
}
