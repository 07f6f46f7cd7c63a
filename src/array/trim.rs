//! Trim segment sizing

use crate::error::{Error, Result};

/// How the 2-bit code switches the segments
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Form {
    /// Two segments: code 1 adds the first, code 2 the second, code 3 both
    Binary,
    /// Three segments: code 1 adds the first, code 2 the first two, code 3 all three
    Thermometer,
}

impl Form {
    pub fn name(self) -> &'static str {
        match self {
            Form::Binary => "binary",
            Form::Thermometer => "thermometer",
        }
    }

    pub fn segments(self) -> usize {
        match self {
            Form::Binary => 2,
            Form::Thermometer => 3,
        }
    }

    /// Segments switched in at each code
    pub fn switched(self, code: usize) -> Vec<usize> {
        match self {
            Form::Binary => (0..2).filter(|b| code >> b & 1 == 1).collect(),
            Form::Thermometer => (0..code).collect(),
        }
    }

    /// Levels from the base and the segments
    pub fn levels(self, base: f64, segments: &[f64]) -> [f64; 4] {
        let mut out = [base; 4];
        for (code, level) in out.iter_mut().enumerate() {
            *level += self.switched(code).iter().map(|&s| segments[s]).sum::<f64>();
        }
        out
    }

    /// The greatest spread that four windows of ±tolerance reach in this form
    pub fn reach(self, tolerance: f64) -> f64 {
        let r = (1.0 + tolerance) / (1.0 - tolerance);
        match self {
            Form::Binary => r * (r * r + r - 1.0),
            Form::Thermometer => r.powi(4),
        }
    }
}

/// Time-constant overhead of the block against the relative level of the array
#[derive(Debug, Clone, PartialEq)]
pub struct Curve {
    points: Vec<(f64, f64)>,
}

impl Curve {
    pub fn constant(value: f64) -> Curve {
        Curve {
            points: vec![(1.0, value)],
        }
    }

    /// A curve through (level, overhead) points given in rising level
    pub fn new(points: Vec<(f64, f64)>) -> Result<Curve> {
        let rising = points.windows(2).all(|w| w[1].0 > w[0].0);
        if points.is_empty() || !rising || points.iter().any(|p| !p.0.is_finite() || !p.1.is_finite()) {
            return Err(Error::Trim {
                why: "an overhead curve needs finite points in rising level".into(),
            });
        }
        Ok(Curve { points })
    }

    /// The overhead at a level, linear between points and held beyond the ends
    pub fn at(&self, level: f64) -> f64 {
        let p = &self.points;
        if level <= p[0].0 {
            return p[0].1;
        }
        for w in p.windows(2) {
            if level <= w[1].0 {
                let f = (level - w[0].0) / (w[1].0 - w[0].0);
                return w[0].1 + f * (w[1].1 - w[0].1);
            }
        }
        p[p.len() - 1].1
    }

    /// Levels that the curve covers without holding an end value
    pub fn span(&self) -> (f64, f64) {
        let p = &self.points;
        if p.len() == 1 {
            (f64::NEG_INFINITY, f64::INFINITY)
        } else {
            (p[0].0, p[p.len() - 1].0)
        }
    }
}

/// One point of the spread to cover: the element's relative value at a corner, in one view
/// of the resistor and one netlist, with the block's overhead there
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    pub corner: String,
    pub view: String,
    pub netlist: String,
    /// Relative value of the element product against nominal
    pub factor: f64,
    pub overhead: Curve,
    /// Which overhead the point takes: least, greatest, or the table's at its corner
    pub overhead_name: String,
    /// Relative excess of the netlist over the schematic at each code
    pub excess: [f64; 4],
}

impl Point {
    /// Relative value of the block's time constant at each code
    pub fn values(&self, levels: &[f64; 4]) -> [f64; 4] {
        let mut out = [0.0; 4];
        for k in 0..4 {
            out[k] = self.factor * levels[k] * self.overhead.at(levels[k]) * (1.0 + self.excess[k]);
        }
        out
    }

    /// The code that the trim search picks, and its error
    pub fn pick(&self, levels: &[f64; 4]) -> (usize, f64) {
        let values = self.values(levels);
        let mut best = (0, values[0] - 1.0);
        for (k, v) in values.iter().enumerate().skip(1) {
            if (v - 1.0).abs() < best.1.abs() {
                best = (k, v - 1.0);
            }
        }
        best
    }
}

/// Error at the join of two neighbouring levels, where both codes err equally
pub fn join_error(low: f64, high: f64) -> f64 {
    (high - low) / (high + low)
}

/// Worst error over the union: every point at its picked code, and every join between the
/// least and the greatest code picked
pub fn worst_error(points: &[Point], levels: &[f64; 4]) -> f64 {
    let picks: Vec<(usize, f64)> = points.iter().map(|p| p.pick(levels)).collect();
    let mut worst = picks.iter().map(|p| p.1.abs()).fold(0.0, f64::max);
    let least = picks.iter().map(|p| p.0).min().unwrap_or(0);
    let greatest = picks.iter().map(|p| p.0).max().unwrap_or(0);
    for k in least..greatest {
        worst = worst.max(join_error(levels[k], levels[k + 1]));
    }
    worst
}

/// Least and greatest value of the points with the overhead at nominal level
fn extremes(points: &[Point]) -> (f64, f64) {
    let values = points
        .iter()
        .map(|p| p.factor * p.overhead.at(1.0) * (1.0 + p.excess[0]));
    values.fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), v| {
        (low.min(v), high.max(v))
    })
}

/// Spread of the points with the overhead at nominal level: greatest over least
pub fn spread(points: &[Point]) -> f64 {
    let (low, high) = extremes(points);
    high / low
}

/// Levels of one form with their worst error
#[derive(Debug, Clone, PartialEq)]
pub struct Design {
    pub form: Form,
    pub base: f64,
    pub segments: Vec<f64>,
    pub levels: [f64; 4],
    pub worst: f64,
}

/// Centred levels in equal ratio for the spread of the points
fn equal_ratio(points: &[Point]) -> [f64; 4] {
    let (low, high) = extremes(points);
    let s = (high / low).powf(0.25);
    let t = (s - 1.0) / (s + 1.0);
    let first = (1.0 + t) / high;
    [first, first * s, first * s * s, first * s * s * s]
}

/// Parameters of a form in log space, and back
fn to_params(form: Form, levels: &[f64; 4]) -> Vec<f64> {
    match form {
        Form::Thermometer => levels.iter().map(|l| l.ln()).collect(),
        Form::Binary => {
            let b0 = (levels[1] - levels[0]).max(1e-6);
            let b1 = (levels[2] - levels[0]).max(2e-6);
            vec![levels[0].ln(), b0.ln(), b1.ln()]
        }
    }
}

fn from_params(form: Form, params: &[f64]) -> (f64, Vec<f64>) {
    match form {
        Form::Thermometer => {
            let l: Vec<f64> = params.iter().map(|p| p.exp()).collect();
            (l[0], vec![l[1] - l[0], l[2] - l[1], l[3] - l[2]])
        }
        Form::Binary => (params[0].exp(), vec![params[1].exp(), params[2].exp()]),
    }
}

/// Objective of a parameter set: the worst error, or infinity where the levels do not rise
fn objective(form: Form, params: &[f64], points: &[Point]) -> f64 {
    let (base, segments) = from_params(form, params);
    if segments.iter().any(|&s| s <= 0.0) {
        return f64::INFINITY;
    }
    let levels = form.levels(base, &segments);
    if levels.windows(2).any(|w| w[1] <= w[0]) {
        return f64::INFINITY;
    }
    worst_error(points, &levels)
}

/// Least worst error of a form by pattern search from the centred equal-ratio levels
pub fn design(form: Form, points: &[Point]) -> Result<Design> {
    if points.is_empty() {
        return Err(Error::Trim {
            why: "no spread point to cover".into(),
        });
    }
    if points.iter().any(|p| !(p.factor.is_finite() && p.factor > 0.0)) {
        return Err(Error::Trim {
            why: "a spread point is not a positive number".into(),
        });
    }
    let start = equal_ratio(points);
    let mut params = to_params(form, &start);
    let mut best = objective(form, &params, points);
    if !best.is_finite() {
        // Binary levels need the second segment above the first
        params = to_params(form, &[start[0], start[0] * 1.05, start[0] * 1.2, start[0] * 1.25]);
        best = objective(form, &params, points);
    }
    let mut step = 0.05;
    while step > 1e-10 {
        let mut moved = false;
        for i in 0..params.len() {
            for sign in [1.0, -1.0] {
                let mut trial = params.clone();
                trial[i] += sign * step;
                let value = objective(form, &trial, points);
                if value < best - 1e-15 {
                    params = trial;
                    best = value;
                    moved = true;
                }
            }
        }
        if !moved {
            step /= 2.0;
        }
    }
    let (base, segments) = from_params(form, &params);
    let levels = form.levels(base, &segments);
    Ok(Design {
        form,
        base,
        segments,
        levels,
        worst: best,
    })
}

/// Whether whole unit counts fit the array that will hold them
pub type Fits<'a> = &'a dyn Fn(&Counts) -> bool;

/// Unit counts of a design: the base and each segment
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Counts {
    pub base: usize,
    pub segments: Vec<usize>,
}

/// Whole unit counts near a design that keep the least worst error, each count a multiple of
/// `step` and accepted by `fits`; `unit` is the relative value of one unit at nominal
pub fn round(
    design: &Design,
    points: &[Point],
    unit: f64,
    step: usize,
    fits: Fits,
) -> Result<(Counts, Design)> {
    if !(unit.is_finite() && unit > 0.0) || step == 0 {
        return Err(Error::Trim {
            why: "the unit's relative value must be positive and the count step at least 1".into(),
        });
    }
    let near = |value: f64| -> Vec<usize> {
        let centre = (value / unit / step as f64).round() as i64;
        (centre - 3..=centre + 3)
            .filter(|&c| c >= 1)
            .map(|c| c as usize * step)
            .collect()
    };
    let bases = near(design.base);
    let segment_choices: Vec<Vec<usize>> = design.segments.iter().map(|&s| near(s)).collect();
    let mut best: Option<(f64, Counts)> = None;
    let mut choice = vec![0usize; segment_choices.len()];
    loop {
        for &base in &bases {
            let segments: Vec<usize> = choice
                .iter()
                .enumerate()
                .map(|(i, &c)| segment_choices[i][c])
                .collect();
            let values: Vec<f64> = segments.iter().map(|&s| s as f64 * unit).collect();
            let levels = design.form.levels(base as f64 * unit, &values);
            let counts = Counts {
                base,
                segments: segments.clone(),
            };
            if levels.windows(2).all(|w| w[1] > w[0]) && fits(&counts) {
                let worst = worst_error(points, &levels);
                if best.as_ref().is_none_or(|b| worst < b.0 - 1e-15) {
                    best = Some((worst, counts));
                }
            }
        }
        // Next combination of segment counts
        let mut i = 0;
        loop {
            if i == choice.len() {
                let (worst, counts) = best.ok_or_else(|| Error::Trim {
                    why: "no whole unit counts near the levels rise and fit the array".into(),
                })?;
                let values: Vec<f64> = counts.segments.iter().map(|&s| s as f64 * unit).collect();
                let base = counts.base as f64 * unit;
                let levels = design.form.levels(base, &values);
                return Ok((
                    counts,
                    Design {
                        form: design.form,
                        base,
                        segments: values,
                        levels,
                        worst,
                    },
                ));
            }
            choice[i] += 1;
            if choice[i] < segment_choices[i].len() {
                break;
            }
            choice[i] = 0;
            i += 1;
        }
    }
}

/// The form that covers the points with the margin asked: binary where it does, else
/// thermometer; refused where neither does
pub fn choose(
    points: &[Point],
    tolerance: f64,
    margin: f64,
    unit: Option<(f64, usize, Fits)>,
) -> Result<(Design, Option<Counts>)> {
    let sound = tolerance > 0.0 && tolerance < 1.0 && (0.0..tolerance).contains(&margin);
    if !sound {
        return Err(Error::Trim {
            why: format!("tolerance {tolerance} and margin {margin}: the tolerance must lie between 0 and 1 and the margin between 0 and the tolerance"),
        });
    }
    let mut reached = Vec::new();
    for form in [Form::Binary, Form::Thermometer] {
        let ideal = design(form, points)?;
        let (design, counts) = match unit {
            Some((u, step, fits)) => {
                let (c, d) = round(&ideal, points, u, step, fits)?;
                (d, Some(c))
            }
            None => (ideal, None),
        };
        if tolerance - design.worst >= margin {
            return Ok((design, counts));
        }
        reached.push((form, tolerance - design.worst));
    }
    let asked = spread(points);
    Err(Error::Trim {
        why: format!(
            "the spread asked is {asked:.3} times; four windows of ±{:.1} % reach at most {:.3} times \
             in binary form and {:.3} times in thermometer form; the margin reached is {} against {:.2} points asked",
            tolerance * 100.0,
            Form::Binary.reach(tolerance),
            Form::Thermometer.reach(tolerance),
            reached
                .iter()
                .map(|(f, m)| format!("{:+.2} points ({})", m * 100.0, f.name()))
                .collect::<Vec<_>>()
                .join(" and "),
            margin * 100.0
        ),
    })
}

/// The design of a trimmed array: its form, whole unit counts and worst error
#[derive(Debug, Clone)]
pub struct Trim {
    pub design: Design,
    pub counts: Counts,
    pub points: Vec<Point>,
    pub tolerance: f64,
    pub margin_asked: f64,
}

impl Trim {
    pub fn margin(&self) -> f64 {
        self.tolerance - self.design.worst
    }
}

/// Points that no code brings within the tolerance, with the error of the code picked
pub fn misses(points: &[Point], levels: &[f64; 4], tolerance: f64) -> Vec<(Point, usize, f64)> {
    points
        .iter()
        .filter_map(|p| {
            let (code, error) = p.pick(levels);
            (error.abs() > tolerance).then(|| (p.clone(), code, error))
        })
        .collect()
}
