//! Small-signal half circuit of the integrator loop

use std::f64::consts::PI;

use crate::linear::{Complex, solve};

/// Element values of one side of the fully differential integrator
///
/// The half circuit is the p side in differential mode, so a feedback element
/// from the other side's output is stamped between a node and the negated output.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct HalfCircuit {
    pub rin: f64,
    pub rfb: f64,
    pub rcm_out: f64,
    pub rcm_in: f64,
    pub c1: f64,
    pub r_chin: f64,
    pub r_chfb: f64,
    pub r_chvg: f64,
    pub r_cha: f64,
    pub r_chb: f64,
    pub c_in: f64,
    pub gm1: f64,
    pub r1: f64,
    pub c_d1: f64,
    pub c_m1: f64,
    pub cc: f64,
    pub rz: f64,
    pub gm2: f64,
    pub r2: f64,
    pub c_out: f64,
    pub r_load: f64,
}

// Nodes
const S: usize = 0;
const VG: usize = 1;
const A: usize = 2;
const D1: usize = 3;
const M1: usize = 4;
const Z: usize = 5;
const O: usize = 6;
const NODES: usize = 7;

struct Mna {
    y: Vec<Vec<Complex>>,
    b: Vec<Complex>,
}

impl Mna {
    fn new() -> Mna {
        Mna {
            y: vec![vec![Complex::ZERO; NODES]; NODES],
            b: vec![Complex::ZERO; NODES],
        }
    }

    fn ground(&mut self, n: usize, y: Complex) {
        self.y[n][n] = self.y[n][n] + y;
    }

    fn between(&mut self, p: usize, n: usize, y: Complex) {
        self.y[p][p] = self.y[p][p] + y;
        self.y[n][n] = self.y[n][n] + y;
        self.y[p][n] = self.y[p][n] - y;
        self.y[n][p] = self.y[n][p] - y;
    }

    /// An element from node p to the negated node n, with its mirror on the other side
    fn crossed(&mut self, p: usize, n: usize, y: Complex) {
        self.y[p][p] = self.y[p][p] + y;
        self.y[n][n] = self.y[n][n] + y;
        self.y[p][n] = self.y[p][n] + y;
        self.y[n][p] = self.y[n][p] + y;
    }
}

impl HalfCircuit {
    /// Stamp every element but the input stage transconductance
    fn stamp(&self, f: f64) -> Mna {
        let s = Complex::new(0.0, 2.0 * PI * f);
        let g = |r: f64| Complex::real(1.0 / r);
        let c = |c: f64| s * Complex::real(c);
        let mut m = Mna::new();

        // Resistors at the summing node
        m.ground(S, g(self.rin + self.r_chin));
        m.crossed(S, O, g(self.rfb + self.r_chfb));
        m.ground(S, g(self.rcm_out));
        m.ground(S, g(self.rcm_in));

        // Virtual ground, C1 and the OTA input
        m.between(S, VG, g(self.r_chvg));
        m.crossed(VG, O, c(self.c1));
        m.between(VG, A, g(self.r_cha));
        m.ground(A, c(self.c_in));

        // First stage and CHB
        m.ground(D1, g(self.r1) + c(self.c_d1));
        m.between(D1, M1, g(self.r_chb));
        m.ground(M1, c(self.c_m1));

        // Second stage with Miller compensation
        m.between(M1, Z, g(self.rz));
        m.between(Z, O, c(self.cc));
        m.y[O][M1] = m.y[O][M1] + Complex::real(self.gm2);
        m.ground(O, g(self.r2) + g(self.r_load) + c(self.c_out));
        m
    }

    /// Loop gain with the loop broken at the control of the input transconductance
    pub fn loop_gain(&self, f: f64) -> Complex {
        let mut m = self.stamp(f);
        m.b[D1] = Complex::real(-self.gm1);
        let x = solve(m.y, m.b).expect("half circuit is solvable");
        -x[A]
    }

    /// Closed-loop differential gain from the input to the output
    pub fn closed_loop(&self, f: f64) -> Complex {
        let mut m = self.stamp(f);
        m.y[D1][A] = m.y[D1][A] + Complex::real(self.gm1);
        m.b[S] = Complex::real(1.0 / (self.rin + self.r_chin));
        let x = solve(m.y, m.b).expect("half circuit is solvable");
        x[O]
    }

    /// Unity-gain frequency and phase margin of the loop, from a log sweep
    pub fn phase_margin(&self) -> Option<(f64, f64)> {
        let points = 2000;
        let (start, stop) = (1e2_f64, 1e10_f64);
        let step = (stop / start).ln() / points as f64;
        let mut phase = self.loop_gain(start).arg_deg();
        let mut last = (start, self.loop_gain(start).abs(), phase);
        if last.1 <= 1.0 {
            return None;
        }
        for k in 1..=points {
            let f = start * (step * k as f64).exp();
            let t = self.loop_gain(f);

            // Unwrap the phase against the previous point
            let mut p = t.arg_deg();
            while p - phase > 180.0 {
                p -= 360.0;
            }
            while p - phase < -180.0 {
                p += 360.0;
            }
            phase = p;
            if t.abs() <= 1.0 {
                let u = (last.1.ln()) / (last.1.ln() - t.abs().ln());
                let fc = (last.0.ln() + u * (f.ln() - last.0.ln())).exp();
                let pc = last.2 + u * (p - last.2);
                return Some((fc, 180.0 + pc));
            }
            last = (f, t.abs(), p);
        }
        None
    }

    /// Time constant as the trim bench measures it, from the DC gain and the unity-gain frequency
    pub fn tau(&self) -> Option<(f64, f64)> {
        let g0 = self.closed_loop(1.0).abs();
        if g0 <= 1.0 {
            return None;
        }
        let (mut low, mut high) = (1.0_f64, 1e10_f64);
        if self.closed_loop(high).abs() >= 1.0 {
            return None;
        }
        for _ in 0..200 {
            let mid = (low * high).sqrt();
            if self.closed_loop(mid).abs() > 1.0 {
                low = mid;
            } else {
                high = mid;
            }
        }
        let f1 = (low * high).sqrt();
        Some(((g0 * g0 - 1.0).sqrt() / (2.0 * PI * f1 * g0), g0))
    }

    /// DC gain with its sign
    pub fn dc_gain(&self) -> f64 {
        self.closed_loop(1e-3).re
    }
}
