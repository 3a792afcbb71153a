use anyhow::{bail, Result};
use nalgebra::{DMatrix, DVector};
use num_complex::Complex64;

pub const K_BOLTZMANN: f64 = 1.380649e-23; // J/K
pub const T0_K: f64 = 290.0;

/// Bound on the condition number of Lane's matrix with each column scaled to unit 2-norm,
/// which depends on the shape of the admittances about Yopt only.
///
/// With F perturbed by delta relative, Rn moves by up to about 2 cond delta, while Fmin - 1
/// moves by about 16 delta whatever the condition (test `rn_error_follows_condition`). With F
/// to six significant digits, a bound of 1e3 keeps Rn within about 0.2 %. The placement of
/// `admittance_set` about Yopt = 2 - j1.5 mS, radii of 1/4 and 1/2 of Gopt, 6 points a
/// circle, measures 61, a margin of 16. The figure grows about as the inverse square of the
/// radii, and the same shape at 0.253 times those radii crosses 1e3 (test
/// `condition_just_past_cond_max`). Six points on one circle or one line measure above 1e15.
pub const COND_MAX: f64 = 1e3;

/// The four noise parameters of a two-port, referred to T0 = 290 K.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NoiseParams {
    pub fmin: f64, // linear
    pub rn_ohm: f64,
    pub gopt_s: f64,
    pub bopt_s: f64,
}

impl NoiseParams {
    /// F = Fmin + Rn/Gs |Ys - Yopt|^2. The figure means nothing at Gs <= 0; the caller holds
    /// Gs > 0, as `admittance_set` and `lane_fit` do.
    pub fn f_at(&self, ys: Complex64) -> f64 {
        let yopt = Complex64::new(self.gopt_s, self.bopt_s);
        self.fmin + self.rn_ohm / ys.re * (ys - yopt).norm_sqr()
    }

    pub fn fmin_db(&self) -> f64 {
        db(self.fmin)
    }
}

#[derive(Clone, Copy, Debug, PartialEq)]
pub struct Fit {
    pub params: NoiseParams,
    pub cond: f64, // scaled condition number of Lane's matrix
}

pub fn db(x: f64) -> f64 {
    10.0 * x.log10()
}

/// F from ngspice's `inoise_spectrum`, the input-referred noise density in V/sqrt(Hz) of a
/// Thevenin source whose resistance is noiseless. `rs_ohm` is Re(Zs): only the real part of the
/// source impedance supplies the reference noise 4 k T0 Rs.
pub fn f_from_input_noise(inoise_v_per_rthz: f64, rs_ohm: f64) -> Result<f64> {
    if !rs_ohm.is_finite() || rs_ohm <= 0.0 {
        bail!("source resistance must be finite and above 0 ohm, got {rs_ohm}");
    }
    if !inoise_v_per_rthz.is_finite() || inoise_v_per_rthz < 0.0 {
        bail!("input noise must be finite and not negative, got {inoise_v_per_rthz} V/sqrt(Hz)");
    }
    Ok(1.0 + inoise_v_per_rthz.powi(2) / (4.0 * K_BOLTZMANN * T0_K * rs_ohm))
}

/// ngspice's `.sp ... donoise` nf and nfmin take the source at the circuit temperature T. The
/// excess noise temperature (F_T - 1) T is the two-port's own, so F290 = 1 + (F_T - 1) T / T0.
pub fn f290_from_circuit_temp(f_t: f64, t_kelvin: f64) -> f64 {
    1.0 + (f_t - 1.0) * t_kelvin / T0_K
}

/// A noisy two-port as its input-referred sources: En (V/sqrt(Hz)) in series, In (A/sqrt(Hz))
/// in shunt, and their correlation c, so that S_EnIn = c sqrt(S_En S_In). The formulas are those
/// of the lecture notes "Two-port Noise Parameters" (ECE 145B / 218B, notes set 5, UCSB),
/// sections "Calculating Noise Figure" and "Minimum Noise Figure", referred to T0 = 290 K.
#[derive(Clone, Copy, Debug, PartialEq)]
pub struct NoiseSources {
    en_v_per_rthz: f64,
    in_a_per_rthz: f64,
    correlation: Complex64,
}

impl NoiseSources {
    pub fn new(en_v_per_rthz: f64, in_a_per_rthz: f64, correlation: Complex64) -> Result<Self> {
        if !en_v_per_rthz.is_finite() || en_v_per_rthz <= 0.0 {
            bail!("noise sources: En must be finite and above 0 V/sqrt(Hz), got {en_v_per_rthz}");
        }
        if !in_a_per_rthz.is_finite() || in_a_per_rthz <= 0.0 {
            bail!("noise sources: In must be finite and above 0 A/sqrt(Hz), got {in_a_per_rthz}");
        }
        if !correlation.re.is_finite() || !correlation.im.is_finite() {
            bail!("noise sources: correlation c = {correlation} is not finite");
        }
        if correlation.norm() > 1.0 {
            bail!("noise sources: correlation |c| = {} is above 1", correlation.norm());
        }
        Ok(Self { en_v_per_rthz, in_a_per_rthz, correlation })
    }

    fn s_en(&self) -> f64 {
        self.en_v_per_rthz.powi(2)
    }

    fn s_in(&self) -> f64 {
        self.in_a_per_rthz.powi(2)
    }

    fn s_en_in(&self) -> Complex64 {
        self.correlation * self.en_v_per_rthz * self.in_a_per_rthz
    }

    /// S_En S_In - Im(S_EnIn)^2, written as S_En S_In (1 - Im(c)^2) so that it cannot round
    /// below 0 at |c| = 1.
    fn radicand(&self) -> f64 {
        self.s_en() * self.s_in() * (1.0 - self.correlation.im.powi(2))
    }

    /// F = 1 + (S_En + |Zs|^2 S_In + 2 Re(Zs* S_EnIn)) / (4 k T0 Rs) with Zs = 1/Ys.
    pub fn f_at(&self, ys: Complex64) -> Result<f64> {
        if !ys.re.is_finite() || !ys.im.is_finite() {
            bail!("noise sources: Ys = {ys} S is not finite");
        }
        if ys.re <= 0.0 {
            bail!("noise sources: Gs must be above 0 S, got Ys = {ys} S");
        }
        let zs = 1.0 / ys;
        let total = self.s_en() + zs.norm_sqr() * self.s_in() + 2.0 * (zs.conj() * self.s_en_in()).re;
        Ok(1.0 + total / (4.0 * K_BOLTZMANN * T0_K * zs.re))
    }

    /// Fmin = 1 + [2 sqrt(S_En S_In - Im(S_EnIn)^2) + 2 Re(S_EnIn)] / (4 k T0).
    pub fn fmin(&self) -> f64 {
        1.0 + (2.0 * self.radicand().sqrt() + 2.0 * self.s_en_in().re) / (4.0 * K_BOLTZMANN * T0_K)
    }

    /// Zopt = sqrt(S_En/S_In - (Im(S_EnIn)/S_In)^2) - j Im(S_EnIn)/S_In.
    pub fn zopt_ohm(&self) -> Complex64 {
        Complex64::new(self.radicand().sqrt() / self.s_in(), -self.s_en_in().im / self.s_in())
    }

    /// Rn = S_En / (4 k T0).
    pub fn rn_ohm(&self) -> f64 {
        self.s_en() / (4.0 * K_BOLTZMANN * T0_K)
    }

    pub fn params(&self) -> NoiseParams {
        let yopt = 1.0 / self.zopt_ohm();
        NoiseParams { fmin: self.fmin(), rn_ohm: self.rn_ohm(), gopt_s: yopt.re, bopt_s: yopt.im }
    }
}

/// Lane's matrix, one row per point: 1, Gs + Bs^2/Gs, 1/Gs, Bs/Gs.
fn lane_matrix(admittances: &[Complex64]) -> DMatrix<f64> {
    DMatrix::from_fn(admittances.len(), 4, |i, j| {
        let (gs, bs) = (admittances[i].re, admittances[i].im);
        match j {
            0 => 1.0,
            1 => gs + bs * bs / gs,
            2 => 1.0 / gs,
            _ => bs / gs,
        }
    })
}

/// Scales each column to unit 2-norm in place and returns the scale factors. A zero column
/// (every Bs = 0: all points on the line Bs = 0) returns None.
fn scale_columns(matrix: &mut DMatrix<f64>) -> Option<[f64; 4]> {
    let mut norms = [0.0; 4];
    for (j, norm) in norms.iter_mut().enumerate() {
        *norm = matrix.column(j).norm();
        if *norm == 0.0 || !norm.is_finite() {
            return None;
        }
        matrix.column_mut(j).unscale_mut(*norm);
    }
    Some(norms)
}

fn condition(singular_values: &DVector<f64>) -> f64 {
    let (largest, smallest) = (singular_values.max(), singular_values.min());
    if smallest > 0.0 {
        largest / smallest
    } else {
        f64::INFINITY
    }
}

#[cfg(test)]
fn scaled_condition(admittances: &[Complex64]) -> f64 {
    let mut matrix = lane_matrix(admittances);
    if scale_columns(&mut matrix).is_none() {
        return f64::INFINITY;
    }
    condition(&nalgebra::SVD::new(matrix, false, false).singular_values)
}

/// Lane's least-squares fit of the four noise parameters to (Ys in S, F linear) pairs
/// (R. Q. Lane, "The determination of device noise parameters", Proc. IEEE, 1969). F is
/// linear in four unknowns:
///
///   F = A + B (Gs + Bs^2/Gs) + C/Gs + D Bs/Gs
///
/// with A = Fmin - 2 Rn Gopt, B = Rn, C = Rn |Yopt|^2 and D = -2 Rn Bopt.
///
/// Admittances on one circle |Ys - Yc| = r make the four columns dependent: multiplied by 1/Gs,
/// the circle's equation reads col2 - 2 Gc col1 - 2 Bc col4 + (|Yc|^2 - r^2) col3 = 0. A line
/// a Gs + b Bs = c does the same to col1, col3 and col4. The least-squares solution is then
/// one of a family that the F values cannot tell apart, so the fit fails above COND_MAX.
pub fn lane_fit(points: &[(Complex64, f64)]) -> Result<Fit> {
    // Points
    for &(ys, f) in points {
        if !ys.re.is_finite() || !ys.im.is_finite() || !f.is_finite() {
            bail!("Lane fit: non-finite point Ys = {ys} S, F = {f}");
        }
        if ys.re <= 0.0 {
            bail!("Lane fit: Gs must be above 0 S, got Ys = {ys} S");
        }
        if f < 1.0 {
            bail!("Lane fit: F = {f} at Ys = {ys} S is below 1");
        }
    }
    let mut distinct: Vec<Complex64> = Vec::new();
    for &(ys, _) in points {
        if !distinct.contains(&ys) {
            distinct.push(ys);
        }
    }
    if distinct.len() < 4 {
        bail!("Lane fit needs at least 4 distinct admittances for 4 unknowns, got {}", distinct.len());
    }

    // Column-scaled SVD
    let admittances: Vec<Complex64> = points.iter().map(|p| p.0).collect();
    let mut matrix = lane_matrix(&admittances);
    let Some(norms) = scale_columns(&mut matrix) else {
        bail!("Lane fit: every Bs is 0, so the admittances lie on one line");
    };
    let svd = nalgebra::SVD::new(matrix, true, true);
    let cond = condition(&svd.singular_values);
    if cond.is_nan() || cond > COND_MAX {
        bail!(
            "Lane fit: scaled condition number {cond:.3e} exceeds {COND_MAX:.0e}; the admittances lie \
             near one circle or line, or too close together"
        );
    }

    // A, B, C, D and the parameters
    let f_values = DVector::from_iterator(points.len(), points.iter().map(|p| p.1));
    let scaled = svd.solve(&f_values, 0.0).map_err(|e| anyhow::anyhow!("Lane fit: {e}"))?;
    let [a, b, c, d] = [0, 1, 2, 3].map(|j| scaled[j] / norms[j]);
    if b.is_nan() || b <= 0.0 {
        bail!("Lane fit: Rn = B = {b} ohm is not above 0");
    }
    let bopt = -d / (2.0 * b);
    let gopt_sq = c / b - bopt * bopt;
    if gopt_sq.is_nan() || gopt_sq <= 0.0 {
        bail!("Lane fit: C/B = {:.4e} S^2 is below Bopt^2 = {:.4e} S^2, no real Gopt", c / b, bopt * bopt);
    }
    let gopt = gopt_sq.sqrt();
    let fmin = a + 2.0 * b * gopt;
    // An Fmin below 1 means nothing, and it would win every comparison in `sweep`.
    if fmin < 1.0 {
        bail!("Lane fit: Fmin = {fmin} is below 1");
    }
    Ok(Fit { params: NoiseParams { fmin, rn_ohm: b, gopt_s: gopt, bopt_s: bopt }, cond })
}

/// Source admittances for Lane's fit: the centre, `per_circle` points on a circle of `r_inner`
/// about it, and `per_circle` on a circle of `r_outer`, turned half a step from the inner one.
/// Two radii keep the points off any one circle, and the half step puts each point on its own
/// ray from the centre. All in S.
pub fn admittance_set(centre: Complex64, r_inner: f64, r_outer: f64, per_circle: usize) -> Result<Vec<Complex64>> {
    admittance_set_stretched(centre, r_inner, r_outer, per_circle, 1.0)
}

/// As `admittance_set`, with the Bs extent of both circles multiplied by `b_stretch` (>= 1),
/// so they become ellipses. The radii must stay below Gopt to keep Gs > 0; where |Bopt| is
/// many times Gopt, circles that small leave Bs nearly fixed, and the Bs/Gs column follows
/// the C/Gs one. Stretching Bs by |Yopt|/Gopt keeps the fit conditioned.
pub fn admittance_set_stretched(
    centre: Complex64,
    r_inner: f64,
    r_outer: f64,
    per_circle: usize,
    b_stretch: f64,
) -> Result<Vec<Complex64>> {
    if !(b_stretch.is_finite() && b_stretch >= 1.0) {
        bail!("admittance set: b_stretch {b_stretch} must be finite and at least 1");
    }
    if !centre.re.is_finite() || !centre.im.is_finite() || !r_inner.is_finite() || !r_outer.is_finite() {
        bail!("admittance set: non-finite centre {centre} S or radii {r_inner}, {r_outer} S");
    }
    if r_inner <= 0.0 || r_inner >= r_outer {
        bail!("admittance set: need 0 < r_inner < r_outer, got {r_inner} and {r_outer} S");
    }
    if per_circle < 3 {
        bail!("admittance set: need at least 3 points per circle, got {per_circle}");
    }
    let step = std::f64::consts::TAU / per_circle as f64;
    let mut set = vec![centre];
    for k in 0..per_circle {
        let d = Complex64::from_polar(r_inner, k as f64 * step);
        set.push(centre + Complex64::new(d.re, d.im * b_stretch));
    }
    for k in 0..per_circle {
        let d = Complex64::from_polar(r_outer, (k as f64 + 0.5) * step);
        set.push(centre + Complex64::new(d.re, d.im * b_stretch));
    }
    if let Some(bad) = set.iter().find(|y| y.re <= 0.0) {
        bail!("admittance set: Ys = {bad} S has Gs not above 0; shrink r_outer below Gs of the centre");
    }
    Ok(set)
}

/// Available gain from a source of admittance `ys` (S) into a two-port of S-parameters `s`
/// referred to `z0` (ohm): power available at the output over power available from the source,
/// as the lecture notes "Two-port Noise Parameters" define it (section "Cascaded Amplifier
/// Noise figure: Friis Formula").
pub fn available_gain(s: [[Complex64; 2]; 2], ys: Complex64, z0: f64) -> Result<f64> {
    if !z0.is_finite() || z0 <= 0.0 {
        bail!("available gain: z0 must be finite and above 0 ohm, got {z0}");
    }
    let finite = |z: Complex64| z.re.is_finite() && z.im.is_finite();
    if !s.iter().flatten().all(|&z| finite(z)) || !finite(ys) {
        bail!("available gain: non-finite S-parameter or Ys = {ys} S");
    }
    if ys.re <= 0.0 {
        bail!("available gain: Gs must be above 0 S, got Ys = {ys} S");
    }

    // Gamma_out is the output reflection with the source attached
    let y0 = 1.0 / z0;
    let gamma_s = (y0 - ys) / (y0 + ys);
    let [[s11, s12], [s21, s22]] = s;
    let input_term = Complex64::new(1.0, 0.0) - s11 * gamma_s;
    let gamma_out = s22 + s12 * s21 * gamma_s / input_term;
    if !finite(gamma_out) || gamma_out.norm() >= 1.0 {
        bail!("available gain: |Gamma_out| = {:.6} is not below 1, GA is undefined", gamma_out.norm());
    }
    Ok(s21.norm_sqr() * (1.0 - gamma_s.norm_sqr()) / (input_term.norm_sqr() * (1.0 - gamma_out.norm_sqr())))
}

/// Noise measure M = (F - 1)/(1 - 1/GA), F and GA linear.
pub fn noise_measure(f: f64, ga: f64) -> Result<f64> {
    if !f.is_finite() || f < 1.0 {
        bail!("noise measure: F must be finite and at least 1, got {f}");
    }
    // M is meaningless at GA <= 1, where the stage adds noise and no gain to hide it behind.
    if !ga.is_finite() || ga <= 1.0 {
        bail!("noise measure: GA must be finite and above 1, got {ga}");
    }
    Ok((f - 1.0) / (1.0 - 1.0 / ga))
}

/// Noise figure of a cascade, stages as (F, GA) linear from the input on:
/// F1 + (F2 - 1)/GA1 + (F3 - 1)/(GA1 GA2) + ... (Friis). GA may be below 1 for a lossy stage.
/// GA of the last stage does not enter the sum, but it is checked like the others.
pub fn friis_cascade(stages: &[(f64, f64)]) -> Result<f64> {
    if stages.is_empty() {
        bail!("Friis cascade: no stages");
    }
    for (i, &(f, ga)) in stages.iter().enumerate() {
        if !f.is_finite() || f < 1.0 {
            bail!("Friis cascade: stage {}: F must be finite and at least 1, got {f}", i + 1);
        }
        if !ga.is_finite() || ga <= 0.0 {
            bail!("Friis cascade: stage {}: GA must be finite and above 0, got {ga}", i + 1);
        }
    }
    let mut total = stages[0].0;
    let mut gain = stages[0].1;
    for &(f, ga) in &stages[1..] {
        total += (f - 1.0) / gain;
        gain *= ga;
    }
    Ok(total)
}

/// Index of the least value; the first of equal ones.
pub fn index_of_least(values: &[f64]) -> Result<usize> {
    if values.is_empty() {
        bail!("index of least: no values");
    }
    if values.iter().any(|v| v.is_nan()) {
        bail!("index of least: NaN among {} values", values.len());
    }
    let mut least = 0;
    for (i, &v) in values.iter().enumerate() {
        if v < values[least] {
            least = i;
        }
    }
    Ok(least)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn c(re: f64, im: f64) -> Complex64 {
        Complex64::new(re, im)
    }

    /// The reference device: Fmin = 1.05, Rn = 20 ohm, Yopt = 2 - j1.5 mS.
    const TRUTH: NoiseParams = NoiseParams { fmin: 1.05, rn_ohm: 20.0, gopt_s: 2e-3, bopt_s: -1.5e-3 };

    fn yopt() -> Complex64 {
        c(TRUTH.gopt_s, TRUTH.bopt_s)
    }

    /// Radii of 1/4 and 1/2 of Gopt about Yopt, 6 points a circle, times `scale`.
    fn placement(scale: f64) -> Vec<Complex64> {
        admittance_set(yopt(), scale * 0.25 * TRUTH.gopt_s, scale * 0.5 * TRUTH.gopt_s, 6).unwrap()
    }

    fn with_true_f(set: &[Complex64]) -> Vec<(Complex64, f64)> {
        set.iter().map(|&y| (y, TRUTH.f_at(y))).collect()
    }

    fn assert_rel(got: f64, want: f64, tol: f64, what: &str) {
        assert!(((got - want) / want).abs() <= tol, "{what}: got {got}, want {want}");
    }

    fn fails_on_condition(points: &[(Complex64, f64)]) -> bool {
        matches!(lane_fit(points), Err(e) if e.to_string().contains("condition number"))
    }

    #[test]
    fn f_at_hand_calculation() {
        // Ys = 20 mS (50 ohm): |Ys - Yopt|^2 = 18e-3^2 + 1.5e-3^2 = 326.25e-6 S^2,
        // Rn/Gs = 20/0.02 = 1000 ohm^2, F = 1.05 + 0.32625 = 1.37625.
        assert_rel(TRUTH.f_at(c(20e-3, 0.0)), 1.37625, 1e-12, "F at 50 ohm");
    }

    #[test]
    fn lane_fit_recovers_known_parameters() {
        let fit = lane_fit(&with_true_f(&placement(1.0))).unwrap();
        let p = fit.params;
        assert_rel(p.fmin, TRUTH.fmin, 1e-9, "Fmin");
        assert_rel(p.rn_ohm, TRUTH.rn_ohm, 1e-9, "Rn");
        assert_rel(p.gopt_s, TRUTH.gopt_s, 1e-9, "Gopt");
        assert_rel(p.bopt_s, TRUTH.bopt_s, 1e-9, "Bopt");
        assert!(fit.cond < COND_MAX / 10.0, "placement cond {}", fit.cond);
    }

    #[test]
    fn stretched_set_keeps_a_large_bopt_fit_conditioned() {
        // Bopt = -10 Gopt, as at the low-current end of the sweep. The sweep's radii, 0.3 and
        // 0.7 of Gopt: plain circles fail the bound, circles stretched in Bs by |Yopt|/Gopt pass.
        let y = c(0.1e-3, -1.0e-3);
        let plain = admittance_set(y, 0.3e-4, 0.7e-4, 6).unwrap();
        assert!(scaled_condition(&plain) > COND_MAX, "plain {}", scaled_condition(&plain));
        let stretched = admittance_set_stretched(y, 0.3e-4, 0.7e-4, 6, y.norm() / y.re).unwrap();
        assert!(scaled_condition(&stretched) < COND_MAX / 10.0, "stretched {}", scaled_condition(&stretched));
        assert!(stretched.iter().all(|v| v.re > 0.0));
        // Stretch 1 is the plain set; below 1 or NaN fails.
        assert_eq!(admittance_set_stretched(y, 0.3e-4, 0.7e-4, 6, 1.0).unwrap(), plain);
        assert!(admittance_set_stretched(y, 0.3e-4, 0.7e-4, 6, 0.999).is_err());
        assert!(admittance_set_stretched(y, 0.3e-4, 0.7e-4, 6, f64::NAN).is_err());
    }

    #[test]
    fn six_points_on_one_circle_fail() {
        // F from the true parameters, so only the condition bound can catch it.
        let circle: Vec<_> = (0..6).map(|k| yopt() + Complex64::from_polar(0.7e-3, 0.3 + k as f64)).collect();
        assert!(scaled_condition(&circle) > 1e15);
        assert!(fails_on_condition(&with_true_f(&circle)));
    }

    #[test]
    fn six_points_on_one_line_fail() {
        let line: Vec<_> = (0..6).map(|k| c(1.1e-3 + 0.3e-3 * k as f64, -2.7e-3 + 0.5e-3 * k as f64)).collect();
        assert!(scaled_condition(&line) > 1e15);
        assert!(fails_on_condition(&with_true_f(&line)));
    }

    #[test]
    fn condition_just_past_cond_max() {
        // Shrinking the placement raises the condition number without bound; bisect the scale to
        // where it crosses COND_MAX.
        let cond_at = |scale: f64| scaled_condition(&placement(scale));
        let (mut fails, mut passes) = (0.01, 1.0);
        assert!(cond_at(fails) > COND_MAX && cond_at(passes) < COND_MAX);
        while passes - fails > 1e-9 {
            let mid = 0.5 * (fails + passes);
            if cond_at(mid) > COND_MAX {
                fails = mid
            } else {
                passes = mid
            }
        }
        println!("placement crosses COND_MAX at {passes:.3} times its radii");
        assert!(cond_at(fails) < COND_MAX * (1.0 + 1e-6));
        assert!(fails_on_condition(&with_true_f(&placement(fails))));
        let fit = lane_fit(&with_true_f(&placement(passes))).unwrap();
        assert!(fit.cond > COND_MAX * (1.0 - 1e-6));
    }

    #[test]
    fn rn_error_follows_condition() {
        // The basis of COND_MAX: with F perturbed by delta relative, Rn moves by up to about
        // 2 cond delta and Fmin - 1 by about 16 delta.
        let delta = 1e-6;
        let mut seed: u64 = 1;
        let mut draw = move || {
            seed = seed.wrapping_mul(6364136223846793005).wrapping_add(1442695040888963407);
            (seed >> 11) as f64 / (1u64 << 53) as f64 * 2.0 - 1.0
        };
        for scale in [1.0, 0.3] {
            let set = placement(scale);
            let cond = scaled_condition(&set);
            let (mut rn_err, mut fmin_err) = (0.0f64, 0.0f64);
            for _ in 0..100 {
                let points: Vec<_> = set.iter().map(|&y| (y, TRUTH.f_at(y) * (1.0 + delta * draw()))).collect();
                let p = lane_fit(&points).unwrap().params;
                rn_err = rn_err.max((p.rn_ohm / TRUTH.rn_ohm - 1.0).abs());
                fmin_err = fmin_err.max(((p.fmin - 1.0) / (TRUTH.fmin - 1.0) - 1.0).abs());
            }
            println!(
                "scale {scale}: cond {cond:.1}, Rn error {:.2} cond delta, Fmin-1 error {:.1} delta",
                rn_err / (cond * delta),
                fmin_err / delta
            );
            assert!(rn_err < 3.0 * cond * delta, "Rn error {rn_err:.3e} at cond {cond:.1}");
            assert!(fmin_err < 30.0 * delta, "Fmin - 1 error {fmin_err:.3e}");
        }
    }

    #[test]
    fn fewer_than_four_distinct_admittances_fail() {
        let set = placement(1.0);
        assert!(lane_fit(&with_true_f(&set[..3])).is_err());
        let repeated = [set[0], set[1], set[2], set[1]];
        let err = lane_fit(&with_true_f(&repeated)).unwrap_err().to_string();
        assert!(err.contains("got 3"), "{err}");
    }

    #[test]
    fn no_real_gopt_fails() {
        // Made-up A = 1, B = 20 ohm, C = 2e-5 S, D = 0.06: Bopt = -D/2B = -1.5 mS, so
        // Bopt^2 = 2.25e-6 S^2 exceeds C/B = 1e-6 S^2. Every F of the placement stays above 1.
        let (a, b, cc, d) = (1.0, 20.0, 2e-5, 0.06);
        let points: Vec<_> = placement(1.0)
            .iter()
            .map(|&y| (y, a + b * (y.re + y.im * y.im / y.re) + cc / y.re + d * y.im / y.re))
            .collect();
        let err = lane_fit(&points).unwrap_err().to_string();
        assert!(err.contains("no real Gopt"), "{err}");
    }

    #[test]
    fn fmin_just_below_one_fails() {
        // Yopt 0.1 mS off the centre keeps every F of the placement above 1 while Fmin is not.
        let fit_with_fmin = |fmin: f64| {
            let truth = NoiseParams { fmin, ..TRUTH };
            let set = admittance_set(yopt() + c(0.1e-3, 0.0), 0.5e-3, 1e-3, 6).unwrap();
            lane_fit(&set.iter().map(|&y| (y, truth.f_at(y))).collect::<Vec<_>>())
        };
        assert!(fit_with_fmin(1.0 - 1e-6).is_err());
        assert!(fit_with_fmin(1.0 + 1e-6).is_ok());
    }

    #[test]
    fn garbled_input_fails() {
        let good = with_true_f(&placement(1.0));
        let garble = |i: usize, point: (Complex64, f64)| {
            let mut points = good.clone();
            points[i] = point;
            lane_fit(&points)
        };
        let y = good[3].0;
        assert!(garble(3, (y, f64::NAN)).is_err());
        assert!(garble(3, (y, f64::INFINITY)).is_err());
        assert!(garble(3, (c(f64::NAN, y.im), 1.2)).is_err());
        assert!(garble(3, (c(y.re, f64::INFINITY), 1.2)).is_err());
        assert!(garble(3, (c(0.0, y.im), 1.2)).is_err());
        assert!(garble(3, (y, 0.999)).is_err());
    }

    #[test]
    fn admittance_set_limits() {
        // With 3 points a circle the outer circle has a point at 180 degrees, Gs = centre - r_outer.
        let centre = c(1e-3, 0.0);
        assert!(admittance_set(centre, 0.5e-3, 1e-3, 3).is_err());
        assert!(admittance_set(centre, 0.5e-3, 1e-3 * (1.0 - 1e-9), 3).is_ok());
        assert!(admittance_set(centre, 0.5e-3, 0.5e-3, 3).is_err());
        assert!(admittance_set(centre, 0.2e-3, 0.5e-3, 2).is_err());
        assert_eq!(admittance_set(centre, 0.2e-3, 0.5e-3, 3).unwrap().len(), 7);
    }

    #[test]
    fn available_gain_unilateral_at_y0() {
        // S12 = 0 and Ys = Y0 give Gamma_s = 0 and GA = |S21|^2/(1 - |S22|^2)
        // = 16/(1 - 0.16) = 19.047619...
        let s = [
            [Complex64::from_polar(0.5, -1.0), c(0.0, 0.0)],
            [Complex64::from_polar(4.0, 2.0), Complex64::from_polar(0.4, -0.5)],
        ];
        assert_rel(available_gain(s, c(0.02, 0.0), 50.0).unwrap(), 16.0 / 0.84, 1e-12, "GA");
    }

    #[test]
    fn available_gain_conjugate_matched() {
        // At the simultaneous conjugate match GA equals the maximum available gain
        // |S21/S12| (K - sqrt(K^2 - 1)), the textbook maximum available gain.
        let s11 = Complex64::from_polar(0.72, (-116f64).to_radians());
        let s21 = Complex64::from_polar(2.60, 76f64.to_radians());
        let s12 = Complex64::from_polar(0.03, 57f64.to_radians());
        let s22 = Complex64::from_polar(0.73, (-54f64).to_radians());
        let delta = s11 * s22 - s12 * s21;
        let k = (1.0 - s11.norm_sqr() - s22.norm_sqr() + delta.norm_sqr()) / (2.0 * (s12 * s21).norm());
        assert!(k > 1.0 && delta.norm() < 1.0);
        let b1 = 1.0 + s11.norm_sqr() - s22.norm_sqr() - delta.norm_sqr();
        let c1 = s11 - delta * s22.conj();
        let gamma_ms = (b1 - (b1 * b1 - 4.0 * c1.norm_sqr()).sqrt()) / (2.0 * c1);
        let y0 = 1.0 / 50.0;
        let ys = y0 * (1.0 - gamma_ms) / (1.0 + gamma_ms);
        let gmax = (s21 / s12).norm() * (k - (k * k - 1.0).sqrt());
        let ga = available_gain([[s11, s12], [s21, s22]], ys, 50.0).unwrap();
        assert_rel(ga, gmax, 1e-9, "GA at conjugate match");
    }

    #[test]
    fn available_gain_undefined_fails() {
        // A two-port whose output reflects more than it receives: |Gamma_out| = |S22| = 1.2.
        let s = [[c(0.0, 0.0), c(0.0, 0.0)], [c(2.0, 0.0), c(1.2, 0.0)]];
        assert!(available_gain(s, c(0.02, 0.0), 50.0).is_err());
    }

    #[test]
    fn noise_measure_hand_calculation_and_limits() {
        // F = 1.1, GA = 10: M = 0.1/(1 - 0.1) = 0.1111...
        assert_rel(noise_measure(1.1, 10.0).unwrap(), 0.1 / 0.9, 1e-12, "M");
        assert!(noise_measure(1.1, 1.0).is_err());
        assert!(noise_measure(1.1, 1.0 + 1e-9).is_ok());
        assert!(noise_measure(1.0, 10.0).is_ok());
        assert!(noise_measure(1.0 - 1e-12, 10.0).is_err());
        assert!(noise_measure(f64::NAN, 10.0).is_err());
        assert!(noise_measure(1.1, f64::INFINITY).is_err());
    }

    #[test]
    fn f290_from_85_c() {
        // 0.1 x 358.15 K / 290 K = 0.1235, 23.5 % more excess noise at 85 C.
        assert_rel(f290_from_circuit_temp(1.1, 358.15) - 1.0, 0.1235, 1e-12, "F290 - 1");
        assert_eq!(f290_from_circuit_temp(1.1, 290.0), 1.1);
    }

    #[test]
    fn f_from_input_noise_of_the_source_itself() {
        // An input noise equal to the source's own thermal noise, sqrt(4 k T0 Rs), doubles F.
        let rs = 50.0;
        let inoise = (4.0 * K_BOLTZMANN * T0_K * rs).sqrt();
        assert_rel(f_from_input_noise(inoise, rs).unwrap(), 2.0, 1e-12, "F");
        assert!(f_from_input_noise(inoise, 0.0).is_err());
        assert!(f_from_input_noise(inoise, f64::NAN).is_err());
        assert!(f_from_input_noise(f64::NAN, rs).is_err());
    }

    fn sources(en: f64, inoise: f64, correlation: Complex64) -> NoiseSources {
        NoiseSources::new(en, inoise, correlation).unwrap()
    }

    const FOUR_K_T0: f64 = 4.0 * K_BOLTZMANN * T0_K; // 1.6016e-20 J

    #[test]
    fn uncorrelated_sources_hand_calculation() {
        // En = 1 nV, In = 2 pA, c = 0: Fmin - 1 = 2 En In / 4kT0 = 0.24976, Zopt = En/In = 500 ohm,
        // Rn = S_En / 4kT0 = 62.44 ohm. At Zopt, F - 1 = 2e-18 / (4kT0 x 500) = Fmin - 1.
        let two_port = sources(1e-9, 2e-12, c(0.0, 0.0));
        assert_rel(two_port.fmin() - 1.0, 4e-21 / FOUR_K_T0, 1e-12, "Fmin - 1");
        assert_rel(two_port.rn_ohm(), 1e-18 / FOUR_K_T0, 1e-12, "Rn");
        assert_rel(two_port.zopt_ohm().re, 500.0, 1e-12, "Ropt");
        assert_eq!(two_port.zopt_ohm().im, 0.0);
        assert_rel(two_port.f_at(c(2e-3, 0.0)).unwrap(), two_port.fmin(), 1e-12, "F at Zopt");

        // 50 ohm: F - 1 = (1e-18 + 2500 x 4e-24) / (4kT0 x 50).
        assert_rel(
            two_port.f_at(c(20e-3, 0.0)).unwrap() - 1.0,
            1.01e-18 / (FOUR_K_T0 * 50.0),
            1e-12,
            "F - 1 at 50 ohm",
        );
    }

    #[test]
    fn imaginary_correlation_hand_calculation() {
        // En = 1 nV, In = 2 pA, c = j0.6: S_EnIn = j1.2e-21.
        // Fmin - 1 = 2 sqrt(4e-42 - 1.44e-42) / 4kT0 = 3.2e-21 / 4kT0.
        // Zopt = sqrt(250000 - 300^2) - j300 = 400 - j300 ohm.
        let two_port = sources(1e-9, 2e-12, c(0.0, 0.6));
        assert_rel(two_port.fmin() - 1.0, 3.2e-21 / FOUR_K_T0, 1e-12, "Fmin - 1");
        let zopt = two_port.zopt_ohm();
        assert_rel(zopt.re, 400.0, 1e-12, "Ropt");
        assert_rel(zopt.im, -300.0, 1e-12, "Xopt");
        let yopt = 1.0 / zopt;
        assert_rel(two_port.f_at(yopt).unwrap(), two_port.fmin(), 1e-12, "F at Zopt");
    }

    #[test]
    fn real_correlation_hand_calculation() {
        // c = -0.5: S_EnIn = -1e-21, Fmin - 1 = (2 x 2e-21 - 2e-21) / 4kT0, Zopt stays 500 ohm.
        let two_port = sources(1e-9, 2e-12, c(-0.5, 0.0));
        assert_rel(two_port.fmin() - 1.0, 2e-21 / FOUR_K_T0, 1e-12, "Fmin - 1");
        assert_rel(two_port.zopt_ohm().re, 500.0, 1e-12, "Ropt");
        assert_eq!(two_port.zopt_ohm().im, 0.0);
    }

    #[test]
    fn sources_and_parameters_give_one_noise_figure() {
        // The closed forms put into F = Fmin + Rn/Gs |Ys - Yopt|^2 must give the sources' own F
        // everywhere, and no Ys does better than Yopt.
        let two_port = sources(0.6e-9, 4e-12, Complex64::from_polar(0.9, -1.75));
        let params = two_port.params();
        let yopt = c(params.gopt_s, params.bopt_s);
        for ys in [c(20e-3, 0.0), c(1e-3, -8e-3), c(5e-3, 4e-3), yopt + c(0.1e-3, -0.1e-3)] {
            let f = two_port.f_at(ys).unwrap();
            assert_rel(f, params.f_at(ys), 1e-12, "F");
            assert!(f > two_port.fmin(), "F {f} at {ys} S");
        }
    }

    #[test]
    fn noise_sources_limits() {
        let zero = c(0.0, 0.0);
        assert!(NoiseSources::new(0.0, 2e-12, zero).is_err());
        assert!(NoiseSources::new(-1e-9, 2e-12, zero).is_err());
        assert!(NoiseSources::new(f64::NAN, 2e-12, zero).is_err());
        assert!(NoiseSources::new(f64::INFINITY, 2e-12, zero).is_err());
        assert!(NoiseSources::new(1e-9, 0.0, zero).is_err());
        assert!(NoiseSources::new(1e-9, -2e-12, zero).is_err());
        assert!(NoiseSources::new(1e-9, f64::NAN, zero).is_err());
        assert!(NoiseSources::new(1e-9, 1e-300, zero).is_ok());

        // |c| = 1 is allowed; just above fails.
        assert!(NoiseSources::new(1e-9, 2e-12, c(1.0, 0.0)).is_ok());
        assert!(NoiseSources::new(1e-9, 2e-12, c(0.0, -1.0)).is_ok());
        let err = NoiseSources::new(1e-9, 2e-12, c(1.0 + 1e-9, 0.0)).unwrap_err();
        assert!(err.to_string().contains("above 1"), "{err}");
        assert!(NoiseSources::new(1e-9, 2e-12, c(0.0, -1.0 - 1e-9)).is_err());
        assert!(NoiseSources::new(1e-9, 2e-12, c(f64::NAN, 0.0)).is_err());

        // F needs Gs > 0 and a finite Ys.
        let two_port = sources(1e-9, 2e-12, zero);
        assert!(two_port.f_at(c(0.0, 1e-3)).is_err());
        assert!(two_port.f_at(c(-1e-12, 1e-3)).is_err());
        assert!(two_port.f_at(c(1e-12, 1e-3)).is_ok());
        assert!(two_port.f_at(c(f64::NAN, 1e-3)).is_err());
        assert!(two_port.f_at(c(1e-3, f64::INFINITY)).is_err());
    }

    #[test]
    fn friis_hand_calculation_and_limits() {
        // 2 + (3 - 1)/10 + (6 - 1)/(10 x 5) = 2.3; a lone stage is its own F.
        let three = [(2.0, 10.0), (3.0, 5.0), (6.0, 0.5)];
        assert_rel(friis_cascade(&three).unwrap(), 2.3, 1e-12, "F total");
        assert_eq!(friis_cascade(&three[..1]).unwrap(), 2.0);

        assert!(friis_cascade(&[]).is_err());
        assert!(friis_cascade(&[(1.0, 10.0), (1.0, 1e-12)]).is_ok());
        let err = friis_cascade(&[(2.0, 10.0), (1.0 - 1e-12, 5.0)]).unwrap_err();
        assert!(err.to_string().contains("stage 2"), "{err}");
        assert!(friis_cascade(&[(2.0, 10.0), (3.0, 0.0)]).is_err());
        assert!(friis_cascade(&[(2.0, -10.0), (3.0, 5.0)]).is_err());
        assert!(friis_cascade(&[(f64::NAN, 10.0)]).is_err());
        assert!(friis_cascade(&[(2.0, f64::INFINITY)]).is_err());
    }

    #[test]
    fn index_of_least_cases() {
        assert_eq!(index_of_least(&[1.0, 2.0]).unwrap(), 0);
        assert_eq!(index_of_least(&[2.0, 1.0]).unwrap(), 1);
        assert!(index_of_least(&[]).is_err());
        assert!(index_of_least(&[1.0, f64::NAN, 0.5]).is_err());
    }
}
