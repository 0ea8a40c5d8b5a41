//! Table lookup. A query names a stored VDS and VSB, a length inside the swept
//! range and a bias (gm/ID or VGS). Along each curve the stored rows around the
//! bias are interpolated; between the two swept lengths around the query the
//! results are interpolated linearly in L. Nothing is extrapolated: a query
//! outside the swept range fails with a message.

use super::{Curve, Row, Table, SAME};

/// The bias that picks the point along a curve.
#[derive(Clone, Copy, Debug, PartialEq)]
pub enum Bias {
    /// gm/ID in 1/V, on the branch from the greatest gm/ID up to the top of the sweep.
    GmId(f64),
    /// VGS in V (magnitude for PMOS).
    Vgs(f64),
    /// ID/W in A/um, which rises with VGS along every curve.
    IdW(f64),
}

/// What a lookup returns. Per-width figures are per um of gate width.
#[derive(Clone, Debug, PartialEq)]
pub struct Point {
    pub gm_id: f64,
    /// A/um
    pub id_w: f64,
    pub gm_gds: f64,
    /// gm / (2 pi cgg), Hz
    pub ft: f64,
    /// F/um
    pub cgg_w: f64,
    pub vgs: f64,
    pub vth: f64,
    pub vdsat: f64,
    /// white drain-noise density, A^2/Hz per um
    pub sth_w: f64,
    /// flicker drain-noise density at 1 Hz and at 1 MHz, A^2/Hz per um
    pub sfl_1hz_w: f64,
    pub sfl_1mhz_w: f64,
    /// body transconductance over gm
    pub gmb_gm: f64,
}

/// Straight-line interpolation from y0 (t = 0) to y1 (t = 1).
pub fn lerp(y0: f64, y1: f64, t: f64) -> f64 {
    y0 + t * (y1 - y0)
}

impl Point {
    fn of(row: &Row, width_um: f64) -> Point {
        Point {
            gm_id: row.gm / row.id,
            id_w: row.id / width_um,
            gm_gds: row.gm / row.gds,
            ft: row.gm / (2.0 * std::f64::consts::PI * row.cgg),
            cgg_w: row.cgg / width_um,
            vgs: row.vgs,
            vth: row.vth,
            vdsat: row.vdsat,
            sth_w: row.sth / width_um,
            sfl_1hz_w: row.sfl_1hz / width_um,
            sfl_1mhz_w: row.sfl_1mhz / width_um,
            gmb_gm: row.gmb / row.gm,
        }
    }

    /// Every figure interpolated between two points.
    pub fn between(a: &Point, b: &Point, t: f64) -> Point {
        Point {
            gm_id: lerp(a.gm_id, b.gm_id, t),
            id_w: lerp(a.id_w, b.id_w, t),
            gm_gds: lerp(a.gm_gds, b.gm_gds, t),
            ft: lerp(a.ft, b.ft, t),
            cgg_w: lerp(a.cgg_w, b.cgg_w, t),
            vgs: lerp(a.vgs, b.vgs, t),
            vth: lerp(a.vth, b.vth, t),
            vdsat: lerp(a.vdsat, b.vdsat, t),
            sth_w: lerp(a.sth_w, b.sth_w, t),
            sfl_1hz_w: lerp(a.sfl_1hz_w, b.sfl_1hz_w, t),
            sfl_1mhz_w: lerp(a.sfl_1mhz_w, b.sfl_1mhz_w, t),
            gmb_gm: lerp(a.gmb_gm, b.gmb_gm, t),
        }
    }

    /// As between, with gm/gds interpolated on a log scale: near the edge of saturation
    /// it changes by decades between two stored VDS.
    fn between_in_bias(a: &Point, b: &Point, t: f64) -> Point {
        let mut point = Point::between(a, b, t);
        point.gm_gds = lerp(a.gm_gds.ln(), b.gm_gds.ln(), t).exp();
        point
    }
}

/// The neighbours around x in a rising list, and how far x lies from the first to the second.
/// A value within `same` of a stored point gives that point twice.
fn bracket(values: &[f64], x: f64, same: f64) -> Option<(usize, usize, f64)> {
    if let Some(index) = values.iter().position(|value| (value - x).abs() < same) {
        return Some((index, index, 0.0));
    }
    let upper = values.iter().position(|&value| value > x)?;
    if upper == 0 {
        return None;
    }
    let lower = upper - 1;
    Some((lower, upper, (x - values[lower]) / (values[upper] - values[lower])))
}

/// The rows around a value of a quantity that rises along the curve, or a message naming its swept range.
fn rising(values: &[f64], x: f64, same: f64, name: &str, unit: &str, place: &str) -> Result<(usize, usize, f64), String> {
    bracket(values, x, same).ok_or_else(|| {
        format!("{name} {x:e} {unit} is outside the swept {:e} {unit} to {:e} {unit} at {place}", values[0], values[values.len() - 1])
    })
}

impl Curve {
    /// The row with the greatest gm/ID; the first of equals.
    pub fn peak(&self) -> usize {
        let mut best = 0;
        for (index, row) in self.rows.iter().enumerate() {
            if row.gm / row.id > self.rows[best].gm / self.rows[best].id {
                best = index;
            }
        }
        best
    }

    /// The point at a bias, from the two stored rows around it.
    pub fn at(&self, bias: Bias, width_um: f64) -> Result<Point, String> {
        let place = format!("L = {} um, VDS = {} V, VSB = {} V", self.length_um, self.vds, self.vsb);
        let (lower, upper, t) = match bias {
            Bias::Vgs(vgs) => {
                let grid: Vec<f64> = self.rows.iter().map(|row| row.vgs).collect();
                rising(&grid, vgs, SAME, "VGS", "V", &place)?
            }
            Bias::IdW(id_w) => {
                let densities: Vec<f64> = self.rows.iter().map(|row| row.id / width_um).collect();
                rising(&densities, id_w, id_w.abs() * 1e-9, "ID/W", "A/um", &place)?
            }
            Bias::GmId(gm_id) => {
                let ratios: Vec<f64> = self.rows.iter().map(|row| row.gm / row.id).collect();
                let peak = self.peak();
                let last = ratios.len() - 1;
                if !(ratios[last]..=ratios[peak]).contains(&gm_id) {
                    return Err(format!(
                        "gm/ID {gm_id} is outside the swept {:.3} to {:.3} at {place}",
                        ratios[last], ratios[peak]
                    ));
                }
                // the first pair of rows past the peak that brackets the value
                let index = (peak..last)
                    .find(|&index| ratios[index] >= gm_id && gm_id >= ratios[index + 1])
                    .ok_or_else(|| format!("gm/ID {gm_id} is not bracketed at {place}"))?;
                let step = ratios[index] - ratios[index + 1];
                let t = if step > 0.0 { (ratios[index] - gm_id) / step } else { 0.0 };
                (index, index + 1, t)
            }
        };
        Ok(Point::between(&Point::of(&self.rows[lower], width_um), &Point::of(&self.rows[upper], width_um), t))
    }
}

/// The on-resistance law of a switch in triode: R = L / (mu_cox W (VGS - Vt)).
/// The law is a straight line through a curved conductance, so it holds only
/// from vgs_min up, where its fit starts.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Triode {
    /// A/V^2
    pub mu_cox: f64,
    /// V
    pub vt: f64,
    /// lowest VGS of the fit, in V
    pub vgs_min: f64,
    /// largest departure of the law's triode current from the table's along the fit, as a fraction
    pub worst: f64,
}

/// VDS of the curve the triode law is fitted to.
pub const TRIODE_VDS: f64 = 0.1;

/// The fit takes the rows at least this far above the model's threshold. Nearer
/// the threshold the conductance bends, and the line would miss it by more than
/// a factor of 1.5 (make tables writes each fit's departure into triode.txt).
pub const TRIODE_OVERDRIVE: f64 = 0.5;

/// The law predicts nothing where its fit departs from the table by this fraction
/// or more, the factor of 1.5 that every prediction of the plan is held to.
pub const TRIODE_WORST: f64 = 0.5;

/// Fewest rows a triode fit accepts.
pub const TRIODE_ROWS: usize = 10;

impl Triode {
    /// Ohms, for a gate of width_um by length_um at VGS.
    pub fn on_resistance(&self, width_um: f64, length_um: f64, vgs: f64) -> Result<f64, String> {
        if vgs <= self.vt {
            return Err(format!("VGS {vgs} V is not above Vt {:.3} V, so the switch is off", self.vt));
        }
        if self.worst >= TRIODE_WORST {
            return Err(format!(
                "the law departs from its table by {:.0} % along its fit, more than a factor of 1.5",
                100.0 * self.worst
            ));
        }
        if vgs < self.vgs_min - 1e-9 {
            return Err(format!("VGS {vgs} V is under {:.3} V, where the law's fit starts", self.vgs_min));
        }
        Ok(length_um / (self.mu_cox * width_um * (vgs - self.vt)))
    }
}

impl Table {
    fn label(&self) -> String {
        format!("{} at {}", self.device, self.corner)
    }

    /// The two stored lengths around length_um and the place between them.
    fn length_bracket(&self, length_um: f64) -> Result<(f64, f64, f64), String> {
        let lengths = self.lengths();
        let (lower, upper, t) = bracket(&lengths, length_um, SAME).ok_or_else(|| {
            format!(
                "L {length_um} um is outside the swept {} um to {} um of {}",
                lengths[0],
                lengths[lengths.len() - 1],
                self.label()
            )
        })?;
        Ok((lengths[lower], lengths[upper], t))
    }

    fn stored_curve(&self, length_um: f64, vds: f64, vsb: f64) -> Result<&Curve, String> {
        self.curve(length_um, vds, vsb).ok_or_else(|| {
            let mut biases: Vec<String> = Vec::new();
            for curve in self.curves.iter().filter(|curve| curve.has_length(length_um)) {
                let bias = format!("({}, {})", curve.vds, curve.vsb);
                if !biases.contains(&bias) {
                    biases.push(bias);
                }
            }
            format!(
                "{} has no curve at VDS = {vds} V, VSB = {vsb} V; the stored (VDS, VSB) are {}",
                self.label(),
                biases.join(" ")
            )
        })
    }

    pub fn lookup(&self, length_um: f64, vds: f64, vsb: f64, bias: Bias) -> Result<Point, String> {
        let (lower, upper, t) = self.length_bracket(length_um)?;
        let context = |error: String| format!("{}: {error}", self.label());
        let below = self.stored_curve(lower, vds, vsb)?.at(bias, self.width_um).map_err(context)?;
        let above = self.stored_curve(upper, vds, vsb)?.at(bias, self.width_um).map_err(context)?;
        Ok(Point::between(&below, &above, t))
    }

    /// mu_cox and Vt of the on-resistance law, fitted to the triode curve at one stored length.
    fn triode_at(&self, length_um: f64, vsb: f64) -> Result<Triode, String> {
        let curve = self.stored_curve(length_um, TRIODE_VDS, vsb)?;
        let points: Vec<(f64, f64)> = curve
            .rows
            .iter()
            .filter(|row| row.vgs >= row.vth + TRIODE_OVERDRIVE)
            .map(|row| (row.vgs, row.id / TRIODE_VDS))
            .collect();
        if points.len() < TRIODE_ROWS {
            return Err(format!(
                "{}: {} rows lie {TRIODE_OVERDRIVE} V above threshold at L = {length_um} um, VSB = {vsb} V, fewer than the {TRIODE_ROWS} a triode fit needs",
                self.label(),
                points.len()
            ));
        }

        // least-squares line of the conductance against VGS
        let count = points.len() as f64;
        let mean_x = points.iter().map(|point| point.0).sum::<f64>() / count;
        let mean_y = points.iter().map(|point| point.1).sum::<f64>() / count;
        let sxx: f64 = points.iter().map(|point| (point.0 - mean_x).powi(2)).sum();
        let sxy: f64 = points.iter().map(|point| (point.0 - mean_x) * (point.1 - mean_y)).sum();
        let slope = sxy / sxx;
        if slope.is_nan() || slope <= 0.0 {
            return Err(format!("{}: the triode conductance does not rise with VGS at L = {length_um} um", self.label()));
        }
        let intercept = mean_x - mean_y / slope;
        let worst = points
            .iter()
            .map(|&(vgs, conductance)| (slope * (vgs - intercept) / conductance - 1.0).abs())
            .fold(0.0, f64::max);

        // at VDS the triode current is mu_cox W/L (VGS - Vt - VDS/2) VDS, so the line crosses zero VDS/2 above Vt
        Ok(Triode {
            mu_cox: slope * length_um / self.width_um,
            vt: intercept - TRIODE_VDS / 2.0,
            vgs_min: points[0].0,
            worst,
        })
    }

    /// The on-resistance law at a length in the swept range and a stored VSB.
    pub fn triode(&self, length_um: f64, vsb: f64) -> Result<Triode, String> {
        let (lower, upper, t) = self.length_bracket(length_um)?;
        let below = self.triode_at(lower, vsb)?;
        let above = self.triode_at(upper, vsb)?;
        Ok(Triode {
            mu_cox: lerp(below.mu_cox, above.mu_cox, t),
            vt: lerp(below.vt, above.vt, t),
            vgs_min: below.vgs_min.max(above.vgs_min),
            worst: below.worst.max(above.worst),
        })
    }
}

impl Table {
    /// The VSB of the triode curves at a stored length, rising.
    fn triode_vsbs(&self, length_um: f64) -> Vec<f64> {
        let mut values: Vec<f64> = self
            .curves
            .iter()
            .filter(|curve| curve.has_length(length_um) && (curve.vds - TRIODE_VDS).abs() < SAME)
            .map(|curve| curve.vsb)
            .collect();
        values.sort_by(f64::total_cmp);
        values.dedup_by(|a, b| (*a - *b).abs() < SAME);
        values
    }

    /// The on-resistance law at a length and a VSB in the swept ranges, interpolated
    /// linearly in VSB between the stored curves (a switch's source follows its level).
    pub fn triode_at_vsb(&self, length_um: f64, vsb: f64) -> Result<Triode, String> {
        let (lower, _, _) = self.length_bracket(length_um)?;
        let stored = self.triode_vsbs(lower);
        let (below, above, t) = bracket(&stored, vsb, SAME).ok_or_else(|| {
            format!("{}: VSB {vsb} V is outside the swept {:?} V of the triode curves", self.label(), stored)
        })?;
        let low = self.triode(length_um, stored[below])?;
        let high = self.triode(length_um, stored[above])?;
        Ok(Triode {
            mu_cox: lerp(low.mu_cox, high.mu_cox, t),
            vt: lerp(low.vt, high.vt, t),
            vgs_min: lerp(low.vgs_min, high.vgs_min, t),
            worst: low.worst.max(high.worst),
        })
    }

    /// The table device's drain current on the triode curve (VDS = 0.1 V) at a
    /// length, VSB and VGS, interpolated in L and VSB; zero below the swept VGS.
    pub fn triode_current(&self, length_um: f64, vsb: f64, vgs: f64) -> Result<f64, String> {
        let (lower, upper, t) = self.length_bracket(length_um)?;
        let stored = self.triode_vsbs(lower);
        let (below, above, s) = bracket(&stored, vsb, SAME).ok_or_else(|| {
            format!("{}: VSB {vsb} V is outside the swept {:?} V of the triode curves", self.label(), stored)
        })?;
        let at = |length: f64, vsb: f64| -> Result<f64, String> {
            let curve = self.stored_curve(length, TRIODE_VDS, vsb)?;
            if vgs < curve.rows[0].vgs {
                return Ok(0.0);
            }
            Ok(curve.at(Bias::Vgs(vgs), self.width_um).map_err(|error| format!("{}: {error}", self.label()))?.id_w * self.width_um)
        };
        let current = |vsb: f64| -> Result<f64, String> { Ok(lerp(at(lower, vsb)?, at(upper, vsb)?, t)) };
        Ok(lerp(current(stored[below])?, current(stored[above])?, s))
    }

    /// The highest VSB of the triode curves at the shortest stored length.
    pub fn triode_vsb_top(&self) -> Option<f64> {
        let lengths = self.lengths();
        self.triode_vsbs(*lengths.first()?).last().copied()
    }
}

impl Table {
    /// The stored VDS or VSB values of the curves at a stored length, rising.
    fn stored_biases(&self, length_um: f64, pick: fn(&Curve) -> f64) -> Vec<f64> {
        let mut values: Vec<f64> = self.curves.iter().filter(|curve| curve.has_length(length_um)).map(pick).collect();
        values.sort_by(f64::total_cmp);
        values.dedup_by(|a, b| (*a - *b).abs() < SAME);
        values
    }

    /// The stored VDS and VSB around a bias, with the place between each pair.
    fn bias_brackets(&self, length_um: f64, vds: f64, vsb: f64) -> Result<[(f64, f64, f64); 2], String> {
        let (lower, _, _) = self.length_bracket(length_um)?;
        let mut brackets = [(0.0, 0.0, 0.0); 2];
        for (index, (name, value, pick)) in
            [("VDS", vds, (|curve: &Curve| curve.vds) as fn(&Curve) -> f64), ("VSB", vsb, |curve: &Curve| curve.vsb)]
                .into_iter()
                .enumerate()
        {
            let stored = self.stored_biases(lower, pick);
            let (below, above, t) = bracket(&stored, value, SAME).ok_or_else(|| {
                format!("{}: {name} {value} V is outside the swept {:?} V", self.label(), stored)
            })?;
            brackets[index] = (stored[below], stored[above], t);
        }
        Ok(brackets)
    }

    /// The point at any VDS and VSB inside the swept ranges, interpolated between the four
    /// stored curves around them (gm/gds on a log scale), as a device in a circuit sits.
    pub fn operating(&self, length_um: f64, vds: f64, vsb: f64, bias: Bias) -> Result<Point, String> {
        let [(vds_low, vds_high, s), (vsb_low, vsb_high, u)] = self.bias_brackets(length_um, vds, vsb)?;
        let at_vsb = |vsb: f64| -> Result<Point, String> {
            let low = self.lookup(length_um, vds_low, vsb, bias)?;
            let high = self.lookup(length_um, vds_high, vsb, bias)?;
            Ok(Point::between_in_bias(&low, &high, s))
        };
        Ok(Point::between_in_bias(&at_vsb(vsb_low)?, &at_vsb(vsb_high)?, u))
    }

    /// Drain current of a device of width_um at a VGS, VDS and VSB inside the swept ranges,
    /// interpolated in L, VDS and VSB; zero below the first swept VGS of a curve.
    pub fn current(&self, width_um: f64, length_um: f64, vds: f64, vsb: f64, vgs: f64) -> Result<f64, String> {
        let (lower, upper, t) = self.length_bracket(length_um)?;
        let [(vds_low, vds_high, s), (vsb_low, vsb_high, u)] = self.bias_brackets(length_um, vds, vsb)?;
        let at = |length: f64, vds: f64, vsb: f64| -> Result<f64, String> {
            let curve = self.stored_curve(length, vds, vsb)?;
            if vgs < curve.rows[0].vgs {
                return Ok(0.0);
            }
            Ok(curve.at(Bias::Vgs(vgs), self.width_um).map_err(|error| format!("{}: {error}", self.label()))?.id_w)
        };
        let at_length = |vds: f64, vsb: f64| -> Result<f64, String> { Ok(lerp(at(lower, vds, vsb)?, at(upper, vds, vsb)?, t)) };
        let at_vsb = |vsb: f64| -> Result<f64, String> { Ok(lerp(at_length(vds_low, vsb)?, at_length(vds_high, vsb)?, s)) };
        Ok(lerp(at_vsb(vsb_low)?, at_vsb(vsb_high)?, u) * width_um)
    }
}
