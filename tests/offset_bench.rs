//! The arithmetic of the follower benches (opamp_offset, opamp_psrr, opamp_idd, channel_mismatch):
//! each bench's own control block around a behavioural follower whose offset and supply
//! coupling are set, so that every figure has a closed form.

mod common;

use std::collections::HashMap;

/// Runs a bench's own control block, from its .option line on, after `head` (the
/// behavioural circuit), and returns what it printed by name and its whole output.
fn run_bench(name: &str, bench: &str, head: &str) -> (HashMap<String, f64>, String) {
    let text = std::fs::read_to_string(bench).unwrap_or_else(|_| panic!("{bench}"));
    let start = text.find(".option").expect("the bench has an .option line before its control block");
    let deck = format!("{head}{}", &text[start..]);
    let text = common::ngspice_output(name, &deck);
    let mut figures = HashMap::new();
    for line in text.lines() {
        let Some((name, value)) = line.split_once('=') else { continue };
        if let Ok(value) = value.trim().parse::<f64>() {
            figures.insert(name.trim().to_string(), value);
        }
    }
    (figures, text)
}

/// The follower's offset as an expression of its input.
fn run(name: &str, offset: &str) -> (HashMap<String, f64>, String) {
    let head = format!(
        "* offset bench with a behavioural follower\nvdd vdd 0 3.3\nvin inp 0 dc 1.65\nbamp out 0 v = v(inp) + {offset}\n"
    );
    run_bench(name, "benches/opamp_offset.sp", &head)
}

/// Offsets of 'low' under 1 V, 'middle' up to 2.5 V and 'high' above.
fn levels(low: &str, middle: &str, high: &str) -> String {
    format!("(v(inp) < 1 ? {low} : (v(inp) < 2.5 ? {middle} : {high}))")
}

fn near(value: f64, expected: f64) -> bool {
    (value - expected).abs() < 1e-7
}

#[test]
fn largest_step_is_found_between_any_two_levels() {
    // 0, 1 mV, -2 mV: the step from 1.65 V to 3.1 V is the largest
    let (figures, text) = run("offset_step_top", &levels("0", "1m", "-2m"));
    assert!(near(figures["vos_low"], 0.0) && near(figures["vos"], 1e-3) && near(figures["vos_high"], -2e-3), "{text}");
    assert!(near(figures["vos_step"], 3e-3), "vos_step {} against 3 mV", figures["vos_step"]);

    // -3 mV, 0, -1 mV: the step from 0.2 V to 1.65 V is the largest
    let (figures, _) = run("offset_step_low", &levels("-3m", "0", "-1m"));
    assert!(near(figures["vos_step"], 3e-3), "vos_step {} against 3 mV", figures["vos_step"]);

    // 0, 1.5 mV, 3 mV: the ends differ most
    let (figures, _) = run("offset_step_ends", &levels("0", "1.5m", "3m"));
    assert!(near(figures["vos_step"], 3e-3), "vos_step {} against 3 mV", figures["vos_step"]);
    assert!(near(figures["vos_range"], 3e-3), "vos_range {} against 3 mV", figures["vos_range"]);
}

#[test]
fn sweep_that_stops_short_prints_no_top_figures() {
    // the follower cannot be solved above 3.0 V, so the sweep ends there
    let (figures, text) = run("offset_short", "1m * ln(3.0 - v(inp))");
    assert!(figures.contains_key("vos_low") && figures.contains_key("vos"), "{text}");
    assert!(!figures.contains_key("vos_high") && !figures.contains_key("vos_step"), "{figures:?}");
    assert!(text.contains("the sweep did not reach 3.1 V"));
}

/// benches/opamp_psrr.sp around a behavioural follower that passes k of the supply's
/// ac to its output and sits `offset` volts off its input.
fn psrr_run(name: &str, k: f64, offset: f64) -> (HashMap<String, f64>, String) {
    let head = format!(
        "* psrr bench with a behavioural follower\nvdd vdd 0 dc 3.3 ac 1\nvin inp 0 dc 1.65 ac 0\nbamp out 0 v = v(inp) + {offset} + {k} * (v(vdd) - 3.3)\n"
    );
    run_bench(name, "benches/opamp_psrr.sp", &head)
}

#[test]
fn psrr_is_the_supply_to_output_rejection() {
    // 1 mV of the supply's 1 V at the output is 60 dB, 10 mV is 40 dB
    let (figures, text) = psrr_run("psrr_60db", 1e-3, 0.0);
    assert!((figures["psrr_db"] - 60.0).abs() < 1e-3, "{text}");
    let (figures, _) = psrr_run("psrr_40db", 1e-2, 0.0);
    assert!((figures["psrr_db"] - 40.0).abs() < 1e-3, "psrr_db {}", figures["psrr_db"]);
}

#[test]
fn psrr_off_its_operating_point_is_not_measured() {
    // 5.2 mV off the input is just past the bench's 5 mV, and 4.8 mV just inside
    let (figures, text) = psrr_run("psrr_off", 1e-3, 5.2e-3);
    assert!((figures["dc_error_v"] - 5.2e-3).abs() < 1e-7 && !figures.contains_key("psrr_db"), "{text}");
    let (figures, text) = psrr_run("psrr_near", 1e-3, 4.8e-3);
    assert!((figures["dc_error_v"] - 4.8e-3).abs() < 1e-7 && figures.contains_key("psrr_db"), "{text}");
}

/// benches/channel_mismatch.sp around the same behavioural follower.
fn mismatch_run(name: &str, offset: &str) -> (HashMap<String, f64>, String) {
    let head = format!(
        "* mismatch bench with a behavioural follower\nvdd vdd 0 3.3\nvin inp 0 dc 1.65\nbamp out 0 v = v(inp) + {offset}\n"
    );
    run_bench(name, "benches/channel_mismatch.sp", &head)
}

/// The bench's two figures in closed form for an offset that steps by `step` volts at `at` volts.
fn mismatch_closed_form(step: f64, at: f64) -> (f64, f64) {
    let offset = |level: f64| if level < at - 1e-9 { 0.0 } else { step };
    let levels: Vec<f64> = (0..59).map(|index| 0.2 + 0.05 * index as f64).collect();
    let ends = (offset(levels[0]), offset(levels[58]));
    let inl = levels
        .iter()
        .enumerate()
        .map(|(index, level)| (offset(*level) - ends.0 - (ends.1 - ends.0) * index as f64 / 58.0).abs())
        .fold(0.0, f64::max)
        / 2.9
        * 100.0;
    let mut cal: f64 = 0.0;
    for feedback in [0.5e-12, 1e-12] {
        let reference = 0.5e-12 / feedback;
        let reference_shift = offset(0.5 + reference) - offset(0.5);
        for sensor in [998e-15, 1.103e-12] {
            let reading = sensor / feedback;
            let shift = offset(0.5 + reading) - offset(0.5);
            cal = cal.max(((reading + shift) / (reference + reference_shift) * reference / reading - 1.0).abs());
        }
    }
    (inl, 100.0 * cal)
}

#[test]
fn offset_parts_match_their_closed_form_on_either_side_of_a_step() {
    // up 2 mV at 2.0 V: the worst INL point lies just below the step, the worst reading at 0.5 pF
    let (figures, text) = mismatch_run("mismatch_step_up", &levels_at("2.0", "0", "2m"));
    let (inl, cal) = mismatch_closed_form(2e-3, 2.0);
    assert!((figures["inl_offset_pct"] - inl).abs() < 1e-6, "inl_offset_pct {} against {inl}: {text}", figures["inl_offset_pct"]);
    assert!((figures["cal_offset_pct"] - cal).abs() < 1e-6, "cal_offset_pct {} against {cal}", figures["cal_offset_pct"]);
    assert!((inl - 1.2069e-3 / 2.9 * 100.0).abs() < 1e-5 && (cal - 0.1002).abs() < 1e-4, "closed form {inl} {cal}");

    // down 1 mV at 1.0 V: the worst INL point lies at the step, and every reading moves
    let (figures, _) = mismatch_run("mismatch_step_down", &levels_at("1.0", "0", "-1m"));
    let (inl, cal) = mismatch_closed_form(-1e-3, 1.0);
    assert!((figures["inl_offset_pct"] - inl).abs() < 1e-6, "inl_offset_pct {} against {inl}", figures["inl_offset_pct"]);
    assert!((figures["cal_offset_pct"] - cal).abs() < 1e-6, "cal_offset_pct {} against {cal}", figures["cal_offset_pct"]);
}

#[test]
fn mismatch_sweep_that_stops_short_prints_nothing() {
    let (figures, text) = mismatch_run("mismatch_short", "1m * ln(3.0 - v(inp))");
    assert!(!figures.contains_key("inl_offset_pct") && !figures.contains_key("cal_offset_pct"), "{figures:?}");
    assert!(text.contains("the sweep did not reach 3.1 V"));
}

/// An offset of 'low' under `at` volts and 'high' from there up.
fn levels_at(at: &str, low: &str, high: &str) -> String {
    format!("(v(inp) < {at} - 1e-9 ? {low} : {high})")
}

/// benches/opamp_idd.sp around a behavioural follower whose supply draws `current` amperes,
/// an expression of the input level.
fn supply_run(name: &str, current: &str) -> (HashMap<String, f64>, String) {
    let head = format!(
        "* supply bench with a behavioural follower\nvdd vdd 0 3.3\nvin inp 0 dc 1.65\nbamp out 0 v = v(inp)\nbsupply vdd 0 i = {current}\n"
    );
    run_bench(name, "benches/opamp_idd.sp", &head)
}

#[test]
fn supply_spread_just_past_its_limit_at_either_end() {
    // 100 uA, and 15.2 % more from 3.0 V up: just past 15 %
    let (figures, text) = supply_run("idd_high_past", &levels_at("3.0", "100u", "115.2u"));
    assert!((figures["idd_spread_pct"] - 15.2).abs() < 1e-6, "{text}");
    assert!((figures["idd_mid"] - 100e-6).abs() < 1e-12 && (figures["idd_high"] - 115.2e-6).abs() < 1e-12);

    // 14.8 % less under 0.5 V: just inside
    let (figures, text) = supply_run("idd_low_inside", &levels_at("0.5", "85.2u", "100u"));
    assert!((figures["idd_spread_pct"] - 14.8).abs() < 1e-6, "{text}");
    assert!((figures["idd_least"] - 85.2e-6).abs() < 1e-12 && (figures["idd_low"] - 85.2e-6).abs() < 1e-12);
}

#[test]
fn supply_spread_takes_the_larger_end_in_both_orders() {
    // 16 % under at the low end and 10 % over at the high end, then the other way round
    let low_larger = "(v(inp) < 0.5 ? 84u : (v(inp) > 3.0 ? 110u : 100u))";
    let (figures, text) = supply_run("idd_low_larger", low_larger);
    assert!((figures["idd_spread_pct"] - 16.0).abs() < 1e-6, "{text}");
    let high_larger = "(v(inp) < 0.5 ? 90u : (v(inp) > 3.0 ? 116u : 100u))";
    let (figures, text) = supply_run("idd_high_larger", high_larger);
    assert!((figures["idd_spread_pct"] - 16.0).abs() < 1e-6, "{text}");
    assert!((figures["idd_most"] - 116e-6).abs() < 1e-12 && (figures["idd_least"] - 90e-6).abs() < 1e-12);
}

#[test]
fn supply_sweep_that_stops_short_prints_nothing() {
    let (figures, text) = supply_run("idd_short", "100u + 1u * ln(3.0 - v(inp))");
    assert!(!figures.contains_key("idd_spread_pct") && !figures.contains_key("idd_mid"), "{figures:?}");
    assert!(text.contains("the sweep did not reach 3.1 V"));
}
