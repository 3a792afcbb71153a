use anyhow::{bail, Result};

const MU0_OVER_2PI_NH_PER_MM: f64 = 0.2; // 4 pi 1e-7 H/m / (2 pi) = 2e-7 H/m

fn check_positive(name: &str, unit: &str, value: f64) -> Result<()> {
    if !value.is_finite() || value <= 0.0 {
        bail!("bond wire {name} must be a finite value above 0 {unit}, got {value}");
    }
    Ok(())
}

/// Mutual inductance, in nH, of two parallel straight wires of `length_mm` at `distance_um`, by
/// Grover's formula M = (mu0 l / 2 pi) [ln(l/d + sqrt(1 + l^2/d^2)) - sqrt(1 + d^2/l^2) + d/l].
pub fn mutual_inductance_nh(length_mm: f64, distance_um: f64) -> Result<f64> {
    check_positive("length", "mm", length_mm)?;
    check_positive("distance", "um", distance_um)?;
    let l = length_mm;
    let d = distance_um * 1e-3;
    let bracket = (l / d + (1.0 + (l / d).powi(2)).sqrt()).ln() - (1.0 + (d / l).powi(2)).sqrt() + d / l;
    Ok(MU0_OVER_2PI_NH_PER_MM * l * bracket)
}

/// Inductance matrix, in nH, of `n_wires` equal wires at equal `pitch_um`. The wires are taken as
/// straight, side by side in one plane with their ends aligned. Loop shape and height are not
/// modelled.
pub fn inductance_matrix_nh(
    n_wires: usize,
    length_mm: f64,
    pitch_um: f64,
    self_nh_per_mm: f64,
) -> Result<Vec<Vec<f64>>> {
    if n_wires == 0 {
        bail!("bond wire count must be at least 1, got 0");
    }
    check_positive("length", "mm", length_mm)?;
    check_positive("pitch", "um", pitch_um)?;
    check_positive("self inductance", "nH/mm", self_nh_per_mm)?;
    let self_nh = self_nh_per_mm * length_mm;

    // Nearest neighbours couple most. A coupling of 1 or more means the self inductance given is
    // too low for this pitch, and no real set of wires has it.
    if n_wires > 1 {
        let k = mutual_inductance_nh(length_mm, pitch_um)? / self_nh;
        if k >= 1.0 {
            bail!(
                "bond wires at {pitch_um} um pitch couple with k = {k:.3} >= 1 at {self_nh_per_mm} nH/mm: \
                 the self inductance is too low for that pitch"
            );
        }
    }

    let mut inductance = vec![vec![0.0; n_wires]; n_wires];
    for (i, row) in inductance.iter_mut().enumerate() {
        for (j, l_ij) in row.iter_mut().enumerate() {
            *l_ij = if i == j { self_nh } else { mutual_inductance_nh(length_mm, pitch_um * i.abs_diff(j) as f64)? };
        }
    }
    Ok(inductance)
}

/// Effective inductance, in nH, of `n_wires` equal wires at equal `pitch_um` fed together.
///
/// Never count it as L/n: at 100 um pitch three 1 mm wires give 0.59 nH, not 0.33 nH. The sum
/// (1/n^2) sum_ij L_ij assumes that every wire carries 1/n of the current, which is exact up to
/// two wires. From three on, the outer wires carry more current and the true value is a little
/// lower, so this bounds it from above (tests/bondwire_ngspice.rs states the gap).
pub fn effective_inductance_nh(n_wires: usize, length_mm: f64, pitch_um: f64, self_nh_per_mm: f64) -> Result<f64> {
    let inductance = inductance_matrix_nh(n_wires, length_mm, pitch_um, self_nh_per_mm)?;
    let sum: f64 = inductance.iter().flatten().sum();
    Ok(sum / (n_wires * n_wires) as f64)
}

#[cfg(test)]
mod tests {
    use super::*;

    const SELF_NH_PER_MM: f64 = 1.0; // the wire of the hand calculations

    fn close(a: f64, b: f64, rel: f64) -> bool {
        (a - b).abs() <= rel * b.abs()
    }

    #[test]
    fn one_wire_is_its_self_inductance() {
        assert_eq!(effective_inductance_nh(1, 1.0, 100.0, SELF_NH_PER_MM).unwrap(), 1.0);
        assert_eq!(effective_inductance_nh(1, 0.8, 100.0, SELF_NH_PER_MM).unwrap(), 0.8);
        assert_eq!(effective_inductance_nh(1, 1.5, 100.0, 0.9).unwrap(), 1.35);
    }

    #[test]
    fn mutual_at_100_and_200_um_against_hand_calculation() {
        // l = 1 mm, d = 0.1 mm: l/d = 10.
        // ln(10 + sqrt(101)) = ln(20.04988) = 2.99822; sqrt(1.01) = 1.00499; d/l = 0.1.
        // M = 0.2 nH/mm x 1 mm x (2.99822 - 1.00499 + 0.1) = 0.2 x 2.09323 = 0.41865 nH.
        let mutual_100 = mutual_inductance_nh(1.0, 100.0).unwrap();
        assert!(close(mutual_100, 0.41865, 1e-4), "M at 100 um = {mutual_100} nH");

        // d = 0.2 mm: l/d = 5. ln(5 + sqrt(26)) = ln(10.09902) = 2.31244; sqrt(1.04) = 1.01980.
        // M = 0.2 x (2.31244 - 1.01980 + 0.2) = 0.2 x 1.49264 = 0.29853 nH.
        let mutual_200 = mutual_inductance_nh(1.0, 200.0).unwrap();
        assert!(close(mutual_200, 0.29853, 1e-4), "M at 200 um = {mutual_200} nH");
    }

    #[test]
    fn two_wires_at_100_um_against_hand_calculation() {
        // (1/4)(L + L + 2 M12) = (2 x 1 + 2 x 0.41865)/4 = 2.83730/4 = 0.70932 nH, not 0.5 nH.
        let l = effective_inductance_nh(2, 1.0, 100.0, SELF_NH_PER_MM).unwrap();
        assert!(close(l, 0.70932, 1e-4), "two wires: {l} nH");
    }

    #[test]
    fn three_wires_at_100_um_against_hand_calculation() {
        // Neighbours at 100 um: M12 = M23 = 0.41865 nH; outer pair at 200 um: M13 = 0.29853 nH.
        // (1/9)(3 x 1 + 2 x (0.41865 + 0.41865 + 0.29853)) = (3 + 2 x 1.13583)/9 = 5.27166/9
        // = 0.58574 nH. With the sum rounded, (3 + 2 x 1.14)/9 = 0.587 nH. Counted as L/3 it
        // would be 0.333 nH.
        let l = effective_inductance_nh(3, 1.0, 100.0, SELF_NH_PER_MM).unwrap();
        assert!(close(l, 0.58574, 1e-4), "three wires: {l} nH");
        assert!(close(l, 0.587, 5e-3), "three wires: {l} nH against the rounded 0.587 nH");
        assert!(l - 1.0 / 3.0 > 0.25, "three wires: {l} nH is near the naive L/3");
    }

    fn nearer_couples_more(a_um: f64, b_um: f64) {
        let (near, far) = if a_um < b_um { (a_um, b_um) } else { (b_um, a_um) };
        let mutual_near = mutual_inductance_nh(1.0, near).unwrap();
        let mutual_far = mutual_inductance_nh(1.0, far).unwrap();
        assert!(mutual_near > mutual_far, "M at {near} um = {mutual_near} nH, at {far} um = {mutual_far} nH");

        let l_near = effective_inductance_nh(3, 1.0, near, SELF_NH_PER_MM).unwrap();
        let l_far = effective_inductance_nh(3, 1.0, far, SELF_NH_PER_MM).unwrap();
        assert!(l_near > l_far, "L_eff at {near} um = {l_near} nH, at {far} um = {l_far} nH");
    }

    #[test]
    fn mutual_falls_as_pitch_grows() {
        nearer_couples_more(100.0, 200.0);
        nearer_couples_more(200.0, 100.0);
        nearer_couples_more(50.0, 400.0);
        nearer_couples_more(400.0, 50.0);

        // Far apart the wires decouple and L_eff tends to L/n.
        let far = effective_inductance_nh(3, 1.0, 1e6, SELF_NH_PER_MM).unwrap();
        assert!(close(far, 1.0 / 3.0, 1e-3), "three wires at 1 m pitch: {far} nH");
    }

    #[test]
    fn bad_inputs_fail_with_a_clear_error() {
        let cases: [(usize, f64, f64, f64, &str); 11] = [
            (0, 1.0, 100.0, 1.0, "count"),
            (3, 0.0, 100.0, 1.0, "length"),
            (3, -1.0, 100.0, 1.0, "length"),
            (3, f64::NAN, 100.0, 1.0, "length"),
            (3, f64::INFINITY, 100.0, 1.0, "length"),
            (3, 1.0, 0.0, 1.0, "pitch"),
            (3, 1.0, -100.0, 1.0, "pitch"),
            (3, 1.0, f64::NAN, 1.0, "pitch"),
            (3, 1.0, f64::INFINITY, 1.0, "pitch"),
            (3, 1.0, 100.0, 0.0, "self inductance"),
            // 0.3 nH/mm is below Grover's 0.42 nH mutual at 100 um: k > 1.
            (3, 1.0, 100.0, 0.3, "too low"),
        ];
        for (n, length, pitch, per_mm, word) in cases {
            let err = effective_inductance_nh(n, length, pitch, per_mm)
                .expect_err(&format!("n {n}, {length} mm, {pitch} um, {per_mm} nH/mm passed"));
            let text = err.to_string();
            assert!(text.contains(word), "error for {word}: {text}");
        }

        assert!(mutual_inductance_nh(1.0, 0.0).is_err());
        assert!(mutual_inductance_nh(f64::NAN, 100.0).is_err());
    }
}
