use std::path::{Path, PathBuf};

use anyhow::{Context, Result};
use num_complex::Complex64;
use serde::Deserialize;
use sura::noise::{self, Fit, NoiseParams, NoiseSources};

// CASE FILES

const GOOD: [&str; 3] = ["uncorrelated.toml", "partly_correlated.toml", "strongly_correlated.toml"];

// Files that must not read, and a phrase their error must contain
const GARBLED: [(&str, &str); 3] = [
    ("garbled_number.toml", "invalid type: string \"0.6 nV\", expected f64"),
    ("missing_key.toml", "missing field `in_pa_per_rthz`"),
    ("unknown_key.toml", "unknown field `temperature_k`"),
];

// Files that read but must be refused by the product code
const REFUSED: [(&str, &str); 2] = [
    ("three_distinct.toml", "at least 4 distinct admittances"),
    ("correlation_above_one.toml", "correlation |c| = 1.05"),
];

// Relative tolerance on Fmin - 1, Rn and |Zopt_fit - Zopt| / |Zopt|. The F values are exact to
// double precision, so the fit is held to about cond x 1e-16.
const TOLERANCE: f64 = 1e-6;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Case {
    en_nv_per_rthz: f64,
    in_pa_per_rthz: f64,
    correlation_magnitude: f64,
    correlation_phase_deg: f64,
    source_admittances_ms: Vec<[f64; 2]>,
}

fn folder() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/two_ports")
}

fn read(name: &str) -> Result<Case> {
    let path = folder().join(name);
    let text =
        std::fs::read_to_string(&path).with_context(|| format!("cannot read two-port case {}", path.display()))?;
    toml::from_str(&text).with_context(|| format!("two-port case {} is garbled", path.display()))
}

fn sources(case: &Case) -> Result<NoiseSources> {
    let correlation = Complex64::from_polar(case.correlation_magnitude, case.correlation_phase_deg.to_radians());
    NoiseSources::new(case.en_nv_per_rthz * 1e-9, case.in_pa_per_rthz * 1e-12, correlation)
}

fn fit(case: &Case) -> Result<(NoiseSources, Fit)> {
    let two_port = sources(case)?;
    let mut points = Vec::new();
    for &[g, b] in &case.source_admittances_ms {
        let ys = Complex64::new(g, b) * 1e-3;
        points.push((ys, two_port.f_at(ys)?));
    }
    Ok((two_port, noise::lane_fit(&points)?))
}

fn zopt_of(p: &NoiseParams) -> Complex64 {
    1.0 / Complex64::new(p.gopt_s, p.bopt_s)
}

fn ohm(z: Complex64) -> String {
    format!("{:.4} {} j{:.4}", z.re, if z.im < 0.0 { "-" } else { "+" }, z.im.abs())
}

/// Relative errors of the fit on Fmin - 1, Rn and Zopt.
fn errors(two_port: &NoiseSources, fitted: &NoiseParams) -> [f64; 3] {
    let zopt = two_port.zopt_ohm();
    [
        ((fitted.fmin - 1.0) / (two_port.fmin() - 1.0) - 1.0).abs(),
        (fitted.rn_ohm / two_port.rn_ohm() - 1.0).abs(),
        (zopt_of(fitted) - zopt).norm() / zopt.norm(),
    ]
}

/// Every way the fitted parameters miss the closed forms by more than TOLERANCE. NaN is a miss.
fn misses(name: &str, two_port: &NoiseSources, fitted: &NoiseParams) -> Vec<String> {
    let beyond = |error: f64| error.is_nan() || error > TOLERANCE;
    let [fmin_error, rn_error, zopt_error] = errors(two_port, fitted);
    let mut found = Vec::new();
    if beyond(fmin_error) {
        found.push(format!(
            "{name}: Fmin - 1 off by {fmin_error:.3e} relative (fitted {:.6e}, closed form {:.6e})",
            fitted.fmin - 1.0,
            two_port.fmin() - 1.0
        ));
    }
    if beyond(rn_error) {
        found.push(format!(
            "{name}: Rn off by {rn_error:.3e} relative (fitted {:.6} ohm, closed form {:.6} ohm)",
            fitted.rn_ohm,
            two_port.rn_ohm()
        ));
    }
    if beyond(zopt_error) {
        found.push(format!(
            "{name}: Zopt off by {zopt_error:.3e} relative (fitted {} ohm, closed form {} ohm)",
            ohm(zopt_of(fitted)),
            ohm(two_port.zopt_ohm())
        ));
    }
    found
}

// GOOD CASES

#[test]
fn good_cases_fit_the_closed_forms() {
    let mut found = Vec::new();
    for name in GOOD {
        let case = read(name).unwrap_or_else(|e| panic!("{e:#}"));
        assert!(
            case.source_admittances_ms.len() >= 7,
            "{name}: {} admittances, want at least 7",
            case.source_admittances_ms.len()
        );
        let (two_port, result) = fit(&case).unwrap_or_else(|e| panic!("{name}: {e:#}"));
        let fitted = result.params;
        println!(
            "{name}: Fmin {:.6} dB closed form, {:.6} dB fitted; \
             Zopt {} ohm closed form, {} ohm fitted; Rn {:.4} ohm; cond {:.1}; errors {:.1e}",
            noise::db(two_port.fmin()),
            fitted.fmin_db(),
            ohm(two_port.zopt_ohm()),
            ohm(zopt_of(&fitted)),
            two_port.rn_ohm(),
            result.cond,
            errors(&two_port, &fitted).iter().fold(0.0f64, |a, &b| a.max(b))
        );
        found.extend(misses(name, &two_port, &fitted));
    }
    assert!(found.is_empty(), "{}", found.join("\n"));
}

#[test]
fn tolerance_catches_a_factor_of_two_and_a_flipped_bopt() {
    for name in GOOD {
        let case = read(name).unwrap_or_else(|e| panic!("{e:#}"));
        let two_port = sources(&case).unwrap();
        let exact = two_port.params();
        assert!(misses(name, &two_port, &exact).is_empty(), "{name}: closed form misses itself");

        let doubled_fmin = NoiseParams { fmin: 1.0 + 2.0 * (exact.fmin - 1.0), ..exact };
        let doubled_rn = NoiseParams { rn_ohm: 2.0 * exact.rn_ohm, ..exact };
        let doubled_zopt = NoiseParams { gopt_s: exact.gopt_s / 2.0, bopt_s: exact.bopt_s / 2.0, ..exact };
        for (wrong, phrase) in [(doubled_fmin, "Fmin - 1 off"), (doubled_rn, "Rn off"), (doubled_zopt, "Zopt off")] {
            let found = misses(name, &two_port, &wrong);
            assert!(found.len() == 1 && found[0].contains(phrase), "{name}: {found:?}, want {phrase}");
        }

        // A flipped Bopt moves Zopt by 2 |Bopt| / |Yopt|, which is 0 in the uncorrelated case.
        if case.correlation_magnitude == 0.0 {
            continue;
        }
        let flipped = NoiseParams { bopt_s: -exact.bopt_s, ..exact };
        let shift = (zopt_of(&flipped) - two_port.zopt_ohm()).norm() / two_port.zopt_ohm().norm();
        assert!(shift > 1e4 * TOLERANCE, "{name}: flipped Bopt moves Zopt by only {shift:.3e}");
        let found = misses(name, &two_port, &flipped);
        assert!(found.len() == 1 && found[0].contains("Zopt off"), "{name}: {found:?}");
    }
}

// BAD CASES

#[test]
fn garbled_case_files_fail() {
    for (name, phrase) in GARBLED {
        match read(name) {
            Ok(case) => panic!("{name} read as {case:?}; it must fail"),
            Err(e) => {
                let message = format!("{e:#}");
                println!("{message}");
                assert!(message.contains(name) && message.contains(phrase), "{name}: {message}");
            }
        }
    }
}

#[test]
fn refused_case_files_fail() {
    for (name, phrase) in REFUSED {
        let case = read(name).unwrap_or_else(|e| panic!("{e:#}"));
        match fit(&case) {
            Ok((_, result)) => panic!("{name} gave a fit {:?}; it must fail", result.params),
            Err(e) => {
                println!("{name}: {e:#}");
                assert!(format!("{e:#}").contains(phrase), "{name}: {e:#}");
            }
        }
    }
}

#[test]
fn missing_case_file_fails() {
    let message = format!("{:#}", read("no_such_case.toml").unwrap_err());
    assert!(message.contains("no_such_case.toml"), "{message}");
}

#[test]
fn every_case_file_is_listed() {
    let listed: Vec<&str> =
        GOOD.iter().copied().chain(GARBLED.iter().map(|g| g.0)).chain(REFUSED.iter().map(|r| r.0)).collect();
    let mut present = Vec::new();
    for entry in std::fs::read_dir(folder()).unwrap() {
        let name = entry.unwrap().file_name().into_string().unwrap();
        assert!(listed.contains(&name.as_str()), "{name} is in the folder but not listed");
        present.push(name);
    }
    for name in listed {
        assert!(present.iter().any(|p| p == name), "{name} is listed but missing");
    }
}
