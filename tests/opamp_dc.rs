//! The follower's operating point does not depend on how ngspice reaches it. At each
//! case the point is solved at reltol 1e-4, 1e-5 and 1e-6, with and without a 10 GOhm
//! shunt from every node, and from two .nodeset values of the NMOS pair's tail (ns). Over
//! those twelve runs v(ns) must stay within 10 mV and the offset within 10 uV. A case
//! that misses must be a miss:opamp_dc:CASE row of signoff/pending, and a case that is
//! met must not be listed.

use std::path::{Path, PathBuf};

use leasizer::gmid::sweep;
use leasizer::spec;

const NS_SPREAD: f64 = 10e-3;
const OFFSET_SPREAD: f64 = 10e-6;

/// One figure of a run's figures.txt; missing, doubled or unreadable is an error.
fn figure(text: &str, name: &str, source: &str) -> Result<f64, String> {
    let mut found = None;
    for line in text.lines() {
        let Some((key, value)) = line.split_once('=') else { continue };
        if key.trim() != name {
            continue;
        }
        let value: f64 = value.trim().parse().map_err(|_| format!("{source}: cannot read '{}'", line.trim()))?;
        if found.replace(value).is_some() {
            return Err(format!("{source}: {name} is printed twice"));
        }
    }
    found.ok_or_else(|| format!("{source}: no {name}"))
}

/// Lowest and highest of the runs' values; no value at all is an error.
fn extremes(values: &[f64]) -> Result<(f64, f64), String> {
    if values.is_empty() || values.iter().any(|value| !value.is_finite()) {
        return Err("no values, or a value that is not a number".into());
    }
    let lowest = values.iter().copied().fold(f64::INFINITY, f64::min);
    let highest = values.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    Ok((lowest, highest))
}

/// Highest less lowest.
fn spread(values: &[f64]) -> Result<f64, String> {
    extremes(values).map(|(lowest, highest)| highest - lowest)
}

/// Both spreads within their limits.
fn steady(ns: &[f64], offset: &[f64]) -> Result<bool, String> {
    Ok(spread(ns)? <= NS_SPREAD && spread(offset)? <= OFFSET_SPREAD)
}

fn deck(corner: &spec::Corner, vin: f64, reltol: &str, shunt: bool, nodeset: f64) -> String {
    let netlist = std::fs::read_to_string("cells/opamp.spice").expect("cells/opamp.spice");
    let shunt = if shunt { " rshunt=1e10" } else { "" };
    format!(
        "* follower operating point, {name}\n\
         {header}\
         .option reltol={reltol}{shunt}\n\
         {netlist}\n\
         vdd vdd 0 3.3\n\
         vss vss 0 0\n\
         iref vdd ibias 10u\n\
         vin inp 0 {vin}\n\
         xdut inp out out ibias vdd vss opamp\n\
         cload out 0 10p\n\
         .nodeset v(xdut.ns)={nodeset}\n\
         .control\n\
         set num_threads=1\n\
         op\n\
         let ns = v(xdut.ns)\n\
         let offset = v(out) - v(inp)\n\
         set numdgt=9\n\
         print ns offset > figures.txt\n\
         .endc\n\
         .end\n",
        name = corner.name,
        header = corner.header(),
    )
}

fn listed(case: &str) -> bool {
    let pending = std::fs::read_to_string("signoff/pending").expect("signoff/pending");
    pending.lines().any(|line| line.split_whitespace().next() == Some(&format!("miss:opamp_dc:{case}")))
}

fn case(case: &str, corner: &str, vin: f64) {
    let corners = spec::corners(Path::new("signoff/channel.limits.toml")).unwrap();
    let corner = corners.iter().find(|each| each.name == corner).unwrap_or_else(|| panic!("no corner {corner}"));
    let (mut ns, mut offset) = (Vec::new(), Vec::new());
    for reltol in ["1e-4", "1e-5", "1e-6"] {
        for shunt in [false, true] {
            for nodeset in [0.05, 0.7] {
                let run = format!("opamp_dc_{case}_{reltol}_{shunt}_{nodeset}");
                let folder = PathBuf::from("target/test-runs").join(&run);
                let deck = deck(corner, vin, reltol, shunt, nodeset);
                let text = sweep::run_deck(&folder, &deck, "figures.txt", &sweep::ngspice()).expect("ngspice run");
                ns.push(figure(&text, "ns", &run).unwrap());
                offset.push(figure(&text, "offset", &run).unwrap());
            }
        }
    }
    let ((ns_low, ns_high), (offset_low, offset_high)) = (extremes(&ns).unwrap(), extremes(&offset).unwrap());
    let (ns_spread, offset_spread) = (ns_high - ns_low, offset_high - offset_low);
    println!("{case}: v(ns) {ns_low:.4} V to {ns_high:.4} V, offset {:.2} uV to {:.2} uV", offset_low * 1e6, offset_high * 1e6);
    if steady(&ns, &offset).unwrap() {
        assert!(!listed(case), "{case}: v(ns) spreads {ns_spread:.2e} V and the offset {offset_spread:.2e} V, so miss:opamp_dc:{case} must leave signoff/pending");
    } else {
        assert!(listed(case), "{case}: v(ns) spreads {ns_spread:.2e} V and the offset {offset_spread:.2e} V, and signoff/pending does not list miss:opamp_dc:{case}");
    }
}

#[test]
fn ss_cold_at_0v2() {
    case("ss_cold_0v2", "ss_cold", 0.2);
}

/// The case where the idle tail floated: v(ns) from 0.50 V to 0.70 V and the offset 19 uV apart.
#[test]
fn ss_cold_at_1v0() {
    case("ss_cold_1v0", "ss_cold", 1.0);
}

#[test]
fn tt_at_0v2() {
    case("tt_0v2", "tt", 0.2);
}

#[test]
fn tt_at_1v0() {
    case("tt_1v0", "tt", 1.0);
}

/// Near the hand-over at the cold corner the point needs ngspice's transient fallback
/// without the shunt.
#[test]
fn ss_cold_at_1v65() {
    case("ss_cold_1v65", "ss_cold", 1.65);
}

#[test]
fn spread_just_past_either_limit_is_unsteady() {
    assert!(steady(&[0.5, 0.5 + 9.9e-3], &[1e-4, 1e-4 + 9.9e-6]).unwrap());
    assert!(!steady(&[0.5, 0.5 + 10.1e-3], &[1e-4, 1e-4]).unwrap());
    assert!(!steady(&[0.5 + 10.1e-3, 0.5], &[1e-4, 1e-4]).unwrap());
    assert!(!steady(&[0.5, 0.5], &[1e-4, 1e-4 + 10.1e-6]).unwrap());
    assert!(!steady(&[0.5, 0.5], &[1e-4 + 10.1e-6, 1e-4]).unwrap());
}

#[test]
fn spread_is_highest_less_lowest_in_any_order() {
    assert!((spread(&[0.3, 0.1, 0.2]).unwrap() - 0.2).abs() < 1e-12);
    assert!((spread(&[0.1, 0.3, 0.2]).unwrap() - 0.2).abs() < 1e-12);
    assert!(spread(&[]).is_err());
    assert!(spread(&[0.1, f64::NAN]).is_err());
}

#[test]
fn missing_doubled_or_garbled_figure_fails() {
    assert_eq!(figure("ns = 0.5\noffset = -1e-4\n", "ns", "case").unwrap(), 0.5);
    assert!(figure("offset = -1e-4\n", "ns", "case").unwrap_err().contains("no ns"));
    assert!(figure("ns = 0.5\nns = 0.6\n", "ns", "case").unwrap_err().contains("twice"));
    assert!(figure("ns = nan-ish\n", "ns", "case").unwrap_err().contains("cannot read"));
}
