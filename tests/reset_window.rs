//! The reset window's frozen-noise estimate against kT/C, and its own reading of
//! ngspice's output.

use std::path::{Path, PathBuf};

use leasizer::gmid::sweep;
use leasizer::sizing::reset::{self, Figures, Job, SETTINGS};
use leasizer::sizing::within_factor;
use leasizer::spec;

const BOLTZMANN: f64 = 1.380649e-23;

fn tt() -> spec::Corner {
    let corners = spec::corners(Path::new("signoff/channel.limits.toml")).unwrap();
    corners.into_iter().find(|corner| corner.name == "tt").unwrap()
}

fn run(job: &Job, folder: &str) -> Result<Figures, String> {
    let template = std::fs::read_to_string("benches/reset_window.sp").unwrap();
    let opamp = std::fs::canonicalize("cells/opamp.spice").unwrap();
    let folder = PathBuf::from("target/test-runs").join(folder);
    let text = sweep::run_deck(&folder, &reset::deck(&template, &opamp, job)?, "ngspice.log", &sweep::ngspice())?;
    reset::parse(&text, folder.to_str().unwrap())
}

/// S1's share of the frozen noise at 2 MOhm, 0.5 pF, tt and 1.65 V, against sqrt(kT/Cf):
/// the loop holds inn, so the switch's noise is sampled on Cf alone.
#[test]
fn switch_share_is_kt_over_cf() {
    let corner = tt();
    let setting = SETTINGS[0];
    let job = Job { corner: corner.clone(), level: 1.65, setting, resistance: 2e6 };
    let figures = run(&job, "reset_window_kt_c").expect("ngspice run");
    let hand = (BOLTZMANN * (corner.temp + 273.15) / setting.across).sqrt();
    let ratio = figures.s1_v / hand;
    println!("S1 share {:.1} uV, sqrt(kT/Cf) {:.1} uV, whole {:.1} uV", figures.s1_v * 1e6, hand * 1e6, figures.frozen_v * 1e6);
    within_factor(figures.s1_v, hand, 1.1).unwrap_or_else(|error| panic!("S1's share is {ratio:.3} times sqrt(kT/Cf): {error}"));
    assert!(figures.frozen_v > figures.s1_v, "the whole frozen noise must include the op-amp's");
    assert!(figures.pm_deg > 0.0 && figures.pm_deg < 180.0);
}

#[test]
fn frozen_gain_of_each_setting() {
    // 0.5 pF: (1.1 + 2 + 0.5 + 0.5) / 0.5; 1 pF: (1.1 + 2 + 1) / 1
    assert!((SETTINGS[0].frozen_gain() - 8.2).abs() < 1e-9);
    assert!((SETTINGS[1].frozen_gain() - 4.1).abs() < 1e-9);
}

#[test]
fn report_names_each_setting_by_its_feedback_capacitance() {
    // four 125 fF units across S1 (C1), then eight (C1 and C2), in pF
    let jobs = reset::jobs(&[tt()]);
    let figures = vec![Figures { pm_deg: 60.0, frozen_v: 2e-4, s1_v: 1e-4 }; jobs.len()];
    let text = reset::report(&jobs, &figures).unwrap();
    let column: Vec<&str> =
        text.lines().filter(|line| !line.starts_with('#')).map(|line| line.split_whitespace().next().unwrap()).collect();
    let rows = reset::RESISTANCES.len();
    assert_eq!(column, [vec!["0.5"; rows], vec!["1"; rows]].concat());
}

#[test]
fn garbled_or_missing_figures_fail() {
    let good = "pm_deg = 6.5e+01\nfrozen_v = 2.0e-04\ns1_v = 9.0e-05\n";
    assert!(reset::parse(good, "case").is_ok());
    assert!(reset::parse("pm_deg = 6.5e+01\nfrozen_v = 2.0e-04\n", "case").unwrap_err().contains("no s1_v"));
    assert!(reset::parse(&format!("{good}pm_deg = 7e+01\n"), "case").unwrap_err().contains("printed 2 times"));
    assert!(reset::parse(&good.replace("6.5e+01", "many"), "case").unwrap_err().contains("not a number"));
    assert!(reset::parse(&good.replace("6.5e+01", "nan"), "case").unwrap_err().contains("not finite"));
    assert!(reset::parse(&good.replace("2.0e-04", "-2.0e-04"), "case").unwrap_err().contains("not positive"));
    assert!(reset::deck("", Path::new("x"), &Job { corner: tt(), level: 1.65, setting: SETTINGS[0], resistance: 1e6 }).is_err());
}

#[test]
fn least_and_most_in_both_orders() {
    let corner = tt();
    let job = |level| Job { corner: corner.clone(), level, setting: SETTINGS[0], resistance: 1e6 };
    let (low, high) = (job(0.2), job(3.1));
    let weak = Figures { pm_deg: 50.0, frozen_v: 3e-4, s1_v: 1e-4 };
    let strong = Figures { pm_deg: 70.0, frozen_v: 1e-4, s1_v: 1e-4 };
    for points in [vec![(&low, &weak), (&high, &strong)], vec![(&high, &strong), (&low, &weak)]] {
        let least = reset::least_by(&points, |figures| figures.pm_deg).unwrap();
        assert_eq!((least.0.level, least.1.pm_deg), (0.2, 50.0));
        let most = reset::least_by(&points, |figures| -figures.frozen_v).unwrap();
        assert_eq!(most.1.frozen_v, 3e-4);
    }
    assert!(reset::least_by(&[], |figures| figures.pm_deg).is_none());
    assert!(reset::report(&[], &[]).is_err());
}
