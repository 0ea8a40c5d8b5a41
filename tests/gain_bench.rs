//! The arithmetic of benches/channel_gain.sp: the whole deck around a behavioural
//! channel of ideal switches, capacitors of chosen value and near-ideal amplifiers, whose
//! readings have a closed form. A case just past each limit must print a figure just past
//! it, and a transient that fails must leave its figures unprinted. The slewing case's
//! second pass is changed by inserting an alter of the model into the bench's text.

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
    /// S4's on-resistance in ohms
    sample_ohms: f64,
    /// extra lines inside the cell
    extra: &'static str,
}

impl Model {
    fn exact() -> Model {
        Model { c1_pf: 0.5, c2_pf: 0.5, offsets: (0.0, 0.0), curvature: 0.0, sample_ohms: 100e3, extra: "" }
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
             bs4 gout held i = v(gout, held) * v(sample, vss) / (v(vdd, vss) * {sample_ohms})\n\
             c1 inn gout {c1}p\n\
             c2 inn c2b {c2}p\n\
             c3 held vss 2p\n\
             * A2: follower with an offset and a bend\n\
             vbend bend vss {curvature}\n\
             ba2 out vss v = v(held, vss) + {offset2} + v(bend, vss) * (v(held, vss) - 0.5) * (v(held, vss) - 0.5)\n\
             {extra}\n\
             .ends channel\n",
            c1 = self.c1_pf,
            c2 = self.c2_pf,
            curvature = self.curvature,
            sample_ohms = self.sample_ohms,
            extra = self.extra,
        )
    }

    /// Reading of a sensor at the low (0.5 pF) or high setting for the thesis's 1 V step
    /// from VMID = 0.5 V.
    fn reading(&self, sensor_pf: f64, high: bool) -> f64 {
        self.reading_at(sensor_pf, high, 0.5, 1.0)
    }

    /// The same for a step of `step` volts from `vmid`: the held step less the held static
    /// level, each bent by A2.
    fn reading_at(&self, sensor_pf: f64, high: bool, vmid: f64, step: f64) -> f64 {
        let feedback = if high { self.c1_pf + self.c2_pf } else { self.c1_pf };
        let level = vmid + step * sensor_pf / feedback;
        let bend = |held: f64| held + self.curvature * (held - 0.5) * (held - 0.5);
        bend(level) - bend(vmid)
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

/// The bench around the model, with `slew` as its parameter and `edit` applied to its text.
fn run_with(name: &str, model: &Model, slew: u32, edit: impl Fn(String) -> String) -> Figures {
    let bench = std::fs::read_to_string("benches/channel_gain.sp").expect("benches/channel_gain.sp");
    let (_, body) = bench.split_once('\n').expect("the bench has a title line");
    assert!(body.contains(".param slew=0\n"), "the bench has no slew parameter");
    let body = edit(body.replace(".param slew=0\n", &format!(".param slew={slew}\n")));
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

fn run(name: &str, model: &Model) -> Figures {
    run_with(name, model, 0, |body| body)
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

    // a hold that keeps nothing reads every static cycle alike, in either order
    let order = figures.get("static_order_uv");
    assert_eq!(order.len(), 4, "{order:?}");
    assert!(order.iter().all(|uv| *uv < 1.0), "{order:?}");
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
fn slow_hold_just_past_the_order_limit() {
    // S4 at 447.5 kOhm on 2 pF keeps exp(-10 us / 0.895 us) of a fall: 31 uV of the 2.206 V
    // that 1.103 pF at 0.5 pF falls, just past 30 uV, and 28 uV of 998 fF's 1.996 V
    let model = Model { sample_ohms: 447.5e3, ..Model::exact() };
    let figures = run("gain_slow_hold", &model);
    let left = |fall: f64| 1e6 * fall * (-10e-6 / (447.5e3 * 2e-12) as f64).exp();
    let expected = [left(1.0), left(0.5), left(1.996), left(2.206)];
    let order = figures.get("static_order_uv");
    assert_eq!(order.len(), 4, "{order:?}\n{}", figures.text);
    for (printed, value) in order.iter().zip(expected) {
        assert!((printed - value).abs() < 0.5, "static_order_uv {printed} against {value} from the closed form");
    }
    assert!(order[3] > 30.0 && order[2] < 30.0, "{order:?}");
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
    assert!(figures.text.contains("the transient of 1.103E-12 F did not finish"), "{}", figures.text);
    assert_eq!(figures.get("cx_error_pct").len(), 4, "{:?}", figures.get("cx_error_pct"));
    assert_eq!(figures.get("cal_error_pct").len(), 2, "{:?}", figures.get("cal_error_pct"));
    assert_eq!(figures.get("ratio_error_pct").len(), 2, "{:?}", figures.get("ratio_error_pct"));
    assert_eq!(figures.get("static_order_uv").len(), 3, "{:?}", figures.get("static_order_uv"));
    assert!(figures.get("inn_min").is_empty() && figures.get("inn_max").is_empty(), "{}", figures.text);
}

#[test]
fn operating_point_that_fails_leaves_no_reading_of_another_run() {
    // once the sensors' runs begin, the node fail has no solution at the operating point, so
    // both of their transients fail before their first point and only the reference's
    // figures are printed
    let model = Model {
        extra: "vtrigger trigger vss 0\n\
                bfail fail vss i = (v(trigger, vss) > 0.5 && time < 1e-9) ? 1e-3 * exp(-400 * v(fail, vss)) : 0\n\
                rfail fail vss 1k\n\
                cfail fail vss 1p",
        ..Model::exact()
    };
    let sensors = "let sensor_index = 0\n";
    let figures = run_with("gain_no_start", &model, 0, |body| {
        assert!(body.contains(sensors), "the bench has no sensor loop");
        body.replacen(sensors, &format!("alter @v.xdut.vtrigger[dc] = 1\n{sensors}"), 1)
    });
    assert!(figures.text.contains("the transient of 9.98E-13 F did not finish"), "{}", figures.text);
    assert_eq!(figures.get("cx_error_pct").len(), 2, "{:?}", figures.get("cx_error_pct"));
    assert!(figures.get("cal_error_pct").is_empty(), "{:?}", figures.get("cal_error_pct"));
    assert_eq!(figures.get("ratio_error_pct").len(), 1, "{:?}", figures.get("ratio_error_pct"));
    assert_eq!(figures.get("static_order_uv").len(), 2, "{:?}", figures.get("static_order_uv"));
    assert!(figures.get("inn_min").is_empty() && figures.get("inn_max").is_empty(), "{}", figures.text);
}

// the slewing case

/// Calibrated 998 fF at both settings, the reference's ratio and the sensor's, for the
/// slewing case's 1.028 V step from VMID = 0.4 V.
fn slewing_figures(model: &Model) -> [f64; 4] {
    slewing_figures_apart(model, model)
}

/// The same with the reference's run on one model and the sensor's on another.
fn slewing_figures_apart(reference_model: &Model, sensor_model: &Model) -> [f64; 4] {
    let percent = |ratio: f64| 100.0 * (ratio - 1.0).abs();
    let reference = |high: bool| reference_model.reading_at(REFERENCE_PF, high, 0.4, 1.028);
    let sensor = SENSORS_PF[0];
    let reading = |high: bool| sensor_model.reading_at(sensor, high, 0.4, 1.028);
    [
        percent(REFERENCE_PF * reading(false) / reference(false) / sensor),
        percent(REFERENCE_PF * reading(true) / reference(true) / sensor),
        percent(reference(false) / reference(true) / 2.0),
        percent(reading(false) / reading(true) / 2.0),
    ]
}

/// The slewing case, with `change` inserted after the bench's change of solver setting, so
/// that it alters the model for the second pass.
fn slewing_run(name: &str, first: &Model, change: &str) -> Figures {
    let solver = "option reltol=1e-4\n";
    run_with(name, first, 1, |body| {
        assert!(body.contains(solver), "the bench has no second pass");
        body.replacen(solver, &format!("{solver}{change}\n"), 1)
    })
}

#[test]
fn slewing_case_prints_one_sensor_and_the_change_between_passes() {
    let model = Model::exact();
    let figures = slewing_run("gain_slewing", &model, "");
    let expected = slewing_figures(&model);
    assert_eq!(figures.get("cal_error_pct").len(), 2, "{}", figures.text);
    assert_eq!(figures.get("ratio_error_pct").len(), 2, "{}", figures.text);
    assert_eq!(figures.get("static_order_uv").len(), 3, "{}", figures.text);
    for (printed, value) in figures.get("cal_error_pct").iter().chain(figures.get("ratio_error_pct")).zip([expected[0], expected[1], expected[2], expected[3]]) {
        assert!((printed - value).abs() < TOLERANCE, "{printed} against {value}");
    }
    let change = figures.get("reltol_change_pct");
    assert!(change.len() == 1 && change[0] < 1e-3, "{change:?}\n{}", figures.text);
    assert!(figures.text.contains("at reltol 1e-4"), "{}", figures.text);
}

#[test]
fn change_between_passes_just_past_its_limit_in_either_figure() {
    // C2 0.042 % larger in the second pass moves both ratios by 0.021 points and no
    // calibrated reading; 0.038 % moves them by 0.019
    for (case, factor, past) in [("gain_change_past", 1.00042, true), ("gain_change_inside", 1.00038, false)] {
        let second = Model { c2_pf: 0.5 * factor, ..Model::exact() };
        let change = format!("alter @c.xdut.c2[capacitance] = {}", second.c2_pf * 1e-12);
        let figures = slewing_run(case, &Model::exact(), &change);
        let (before, after) = (slewing_figures(&Model::exact()), slewing_figures(&second));
        let largest = before.iter().zip(after).map(|(a, b)| (a - b).abs()).fold(0.0, f64::max);
        let printed = figures.get("reltol_change_pct");
        assert!(printed.len() == 1 && (printed[0] - largest).abs() < 1e-3, "{printed:?} against {largest}\n{}", figures.text);
        assert_eq!(printed[0] > 0.02, past, "{printed:?}");
    }

    // C1 0.03 % larger for the sensor's run of the second pass alone moves the calibrated
    // reading at 0.5 pF most (0.030 points), the one at 1 pF and the sensor's ratio by half
    // that, and the reference's ratio not at all
    let sensors = "let sensor_index = 0\n";
    let figures = run_with("gain_change_sensor", &Model::exact(), 1, |body| {
        assert!(body.contains(sensors), "the bench has no sensor loop");
        body.replacen(sensors, &format!("if pass = 1\nalter @c.xdut.c1[capacitance] = {}\nend\n{sensors}", 0.5e-12 * 1.0003), 1)
    });
    let (exact, wider) = (Model::exact(), Model { c1_pf: 0.5 * 1.0003, ..Model::exact() });
    let changed = slewing_figures_apart(&exact, &wider);
    let changes: Vec<f64> = slewing_figures(&exact).iter().zip(changed).map(|(a, b)| (a - b).abs()).collect();
    let largest = changes.iter().copied().fold(0.0, f64::max);
    assert!(changes[0] == largest && changes[3] < largest && changes[2] < 1e-9, "{changes:?}");
    let printed = figures.get("reltol_change_pct");
    assert!(printed.len() == 1 && (printed[0] - largest).abs() < 1e-3, "{printed:?} against {changes:?}\n{}", figures.text);
}
