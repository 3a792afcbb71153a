use std::path::{Path, PathBuf};
use sura::noise;
use sura::sweep::{self, SweepOptions};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

fn options(run_dir: &Path, temp_c: Option<f64>) -> SweepOptions {
    SweepOptions {
        kit: "ihp-sg13g2".into(),
        device: "npn13G2".into(),
        nx: 10,
        units: 1,
        freq_hz: 1.4e9,
        vcb_v: 0.5,
        corner: "typ".into(),
        temp_c,
        points: 2,
        jc_min_ma_um2: 0.35,
        jc_max_ma_um2: 0.5,
        limits: PathBuf::from(ROOT).join("signoff/lna.limits.toml"),
        run_dir: run_dir.to_path_buf(),
        workers: 2,
        progress: false,
    }
}

// SECOND SIMULATION

/// Relative differences of the fit from ngspice's sp noise at one bias: Fmin - 1
/// (ngspice's referred to 290 K), Rn (ngspice's at T), Gopt and Bopt.
fn second_simulation(temp_c: f64) -> [f64; 4] {
    let dir = tempfile::tempdir().unwrap();
    let r = sweep::run(&options(dir.path(), Some(temp_c))).unwrap();
    let p = &r.file.point[0];
    let sp = &r.sp[0];
    let t = temp_c + 273.15;
    let f_t = 10f64.powf(sp.nfmin_t_db / 10.0);
    let f290 = noise::f290_from_circuit_temp(f_t, t);
    let fmin = 10f64.powf(p.fmin_db / 10.0);
    let rel = |a: f64, b: f64| (a - b) / b;
    let d = [
        rel(fmin - 1.0, f290 - 1.0),
        rel(p.rn_ohm, sp.rn_t_ohm),
        rel(p.gopt_s, sp.yopt_s.re),
        rel(p.bopt_s, sp.yopt_s.im),
    ];
    println!(
        "{temp_c} C: fit Fmin-1 {:.6e} Rn {:.4} Gopt {:.6e} Bopt {:.6e}; ngspice F290-1 {:.6e} (F_T-1 {:.6e}) rn {:.4} Yopt {:.6e} {:.6e}; rel {:?}",
        fmin - 1.0, p.rn_ohm, p.gopt_s, p.bopt_s, f290 - 1.0, f_t - 1.0, sp.rn_t_ohm, sp.yopt_s.re, sp.yopt_s.im, d
    );
    d
}

// ngspice refers nf, nfmin and rn to the circuit temperature T, and the sweep
// refers F and Rn to 290 K: F290 - 1 = (F_T - 1) T / 290 K, and likewise
// Rn290 = Rn_T T / 290 K. Measured on this machine (ngspice 45, typ, VCB 0.5 V,
// jc 0.35 mA/um^2): Fmin - 1 within 0.02 % at 27 C and 0.04 % at 85 C, Rn within
// 0.5 %, Gopt and Bopt within 0.25 %. Unconverted, Fmin - 1 and Rn at 85 C are
// 19 % low, so a missing or inverted conversion fails the 1 % tolerance.
const TOL: f64 = 0.01;

fn check_second_simulation(temp_c: f64) {
    let t = temp_c + 273.15;
    let d = second_simulation(temp_c);
    let rn = d[1];
    // ngspice's Rn referred to 290 K
    let rn_290 = (1.0 + rn) / (t / 290.0) - 1.0;
    for (name, v) in [("Fmin - 1", d[0]), ("Rn", rn_290), ("Gopt", d[2]), ("Bopt", d[3])] {
        assert!(v.abs() < TOL, "{temp_c} C: {name} differs by {:.3} %", v * 100.0);
    }
}

#[test]
fn fit_against_ngspice_sp_noise_at_27_c() {
    check_second_simulation(27.0);
}

#[test]
fn fit_against_ngspice_sp_noise_at_85_c() {
    check_second_simulation(85.0);

    // Unconverted, about 19 % low
    let dir = tempfile::tempdir().unwrap();
    let r = sweep::run(&options(dir.path(), Some(85.0))).unwrap();
    let f_t = 10f64.powf(r.sp[0].nfmin_t_db / 10.0);
    let fmin = 10f64.powf(r.file.point[0].fmin_db / 10.0);
    let unconverted = (f_t - 1.0) / (fmin - 1.0) - 1.0;
    assert!(unconverted < -0.15, "unconverted F_T - 1 differs by only {:.1} %", unconverted * 100.0);
}

/// GA = |y21|^2 Gs / (|y11 + Ys|^2 Re(y22 - y12 y21 / (y11 + Ys)))
#[test]
fn ga_against_the_y_parameter_form() {
    use num_complex::Complex64 as C;
    let dir = tempfile::tempdir().unwrap();
    let r = sweep::run(&options(dir.path(), None)).unwrap();
    let p = &r.file.point[1];
    let s = r.sp[1].s;
    let one = C::new(1.0, 0.0);
    let z0 = sweep::Z0_OHM;
    let ds = (one + s[0][0]) * (one + s[1][1]) - s[0][1] * s[1][0];
    let y11 = ((one - s[0][0]) * (one + s[1][1]) + s[0][1] * s[1][0]) / ds / z0;
    let y12 = -2.0 * s[0][1] / ds / z0;
    let y21 = -2.0 * s[1][0] / ds / z0;
    let y22 = ((one + s[0][0]) * (one - s[1][1]) + s[0][1] * s[1][0]) / ds / z0;
    let ys = C::new(p.gopt_s, p.bopt_s);
    let yout = y22 - y12 * y21 / (y11 + ys);
    let ga = y21.norm_sqr() * ys.re / ((y11 + ys).norm_sqr() * yout.re);
    let ga_db = 10.0 * ga.log10();
    assert!((ga_db - p.ga_db).abs() < 1e-6, "GA {ga_db} dB by Y against {} dB", p.ga_db);

    // M from the point's own Fmin and GA
    let f = 10f64.powf(p.fmin_db / 10.0);
    let measure_db = 10.0 * ((f - 1.0) / (1.0 - 1.0 / ga)).log10();
    assert!((measure_db - p.measure_db).abs() < 1e-6, "M {measure_db} dB against {} dB", p.measure_db);
}

// FILES

#[test]
fn sweep_file_holds_the_table_and_both_least_points() {
    let dir = tempfile::tempdir().unwrap();
    let r = sweep::run(&options(dir.path(), None)).unwrap();
    let out = dir.path().join("sweep.toml");
    sweep::write(&out, &r.file).unwrap();
    let v: toml::Value = toml::from_str(&std::fs::read_to_string(&out).unwrap()).unwrap();
    for key in ["kit", "device", "nx", "vcb", "freq", "temp"] {
        assert!(v.get(key).is_some(), "sweep.toml has no {key}");
    }
    let points = v["point"].as_array().unwrap();
    assert_eq!(points.len(), 2);
    for t in [&points[0], &v["best"], &v["least_f"]] {
        for key in ["jc_ma_um2", "ic_ma", "fmin_db", "rn_ohm", "gopt_s", "bopt_s", "ga_db", "m_db", "cond"] {
            assert!(t.get(key).and_then(|x| x.as_float()).is_some(), "no {key}");
        }
    }
    let measures: Vec<f64> = points.iter().map(|p| p["m_db"].as_float().unwrap()).collect();
    let least = if measures[0] < measures[1] { 0 } else { 1 };
    assert_eq!(v["best"]["m_db"].as_float().unwrap(), measures[least]);
    assert!(!dir.path().join("sweep.part").exists());
}

// REFUSED RUNS

fn sura(args: &[&str], dir: &Path) -> (bool, String) {
    let out = std::process::Command::new(env!("CARGO_BIN_EXE_sura")).args(args).current_dir(dir).output().unwrap();
    (out.status.success(), String::from_utf8_lossy(&out.stderr).to_string())
}

#[test]
fn wrong_kit_and_bad_options_fail_and_write_nothing() {
    let dir = tempfile::tempdir().unwrap();
    let limits = format!("{ROOT}/signoff/lna.limits.toml");
    let base = ["sweep", "--limits", limits.as_str(), "--points", "2"];
    for (extra, says) in [
        (vec!["--kit", "nokit"], "unknown kit \"nokit\""),
        (vec!["--nx", "11"], "nx = 11"),
        (vec!["--nx", "0"], "nx = 0"),
        (vec!["--device", "npn13G3"], "SURA sweeps only npn13G2"),
        (vec!["--corner", "nocorner"], "corner \"nocorner\""),
        (vec!["--jc-min", "2", "--jc-max", "1"], "needs 0 < min < max"),
        (vec!["--vcb", "1.6"], "vcb = 1.6"),
        // Outside the -40 to 125 C of the process specification, section 1.2
        (vec!["--temp", "nan"], "temp = NaN C"),
        (vec!["--temp", "1e6"], "temp = 1000000 C"),
        (vec!["--temp", "-300"], "temp = -300 C"),
        (vec!["--temp", "-40.001"], "temp = -40.001 C"),
        (vec!["--temp", "125.001"], "temp = 125.001 C"),
        // Past the npn13G2's ICMAX, 3.5 mA a stripe of 0.063 um^2 (55.56 mA/um^2)
        (vec!["--jc-max", "1e6"], "jc-max = 1000000 mA/um^2"),
        (vec!["--jc-max", "55.6"], "jc-max = 55.6 mA/um^2"),
        (vec!["--jc-max", "inf"], "needs 0 < min < max"),
    ] {
        let mut args: Vec<&str> = base.to_vec();
        args.extend(extra.iter());
        let (ok, err) = sura(&args, dir.path());
        assert!(!ok, "{extra:?} passed");
        assert!(err.contains(says), "{extra:?}: {err}");
        assert!(!dir.path().join("sweep.toml").exists(), "{extra:?} wrote sweep.toml");
        assert!(!dir.path().join("build").exists(), "{extra:?}: the refused run simulated");
    }

    // One point
    let (ok, err) = sura(&["sweep", "--limits", &limits, "--points", "1"], dir.path());
    assert!(!ok && err.contains("points = 1"), "{err}");
}

#[test]
fn temperature_and_density_bounds_hold_at_their_edges() {
    for t in [sweep::TEMP_MIN_C, 27.0, sweep::TEMP_MAX_C] {
        sweep::check_temp(t).unwrap();
    }
    sweep::check_jc("jc", sura::kit::JC_MAX_MA_UM2).unwrap();
    assert!((sura::kit::JC_MAX_MA_UM2 - 3.5 / 0.063).abs() < 1e-9);

    // Just past, refused before the run folder exists
    let dir = tempfile::tempdir().unwrap();
    let runs = dir.path().join("runs");
    for t in [sweep::TEMP_MIN_C - 1e-3, sweep::TEMP_MAX_C + 1e-3, f64::NAN, f64::INFINITY] {
        let e = format!("{:#}", sweep::run(&options(&runs, Some(t))).err().expect("a temperature out of range passed"));
        assert!(e.contains("temp = "), "{t}: {e}");
    }
    let past = sura::kit::JC_MAX_MA_UM2 * (1.0 + 1e-9);
    let e =
        format!("{:#}", sweep::run_at(&options(&runs, None), &[0.5, past]).err().expect("a density past ICMAX passed"));
    assert!(e.contains("jc = "), "{e}");
    assert!(!runs.exists(), "a refused run simulated");
}

/// The committed sweep.toml is what the README's sweep command makes now.
#[test]
fn committed_sweep_matches_a_fresh_run() {
    let dir = tempfile::tempdir().unwrap();
    let o = SweepOptions { points: 25, jc_min_ma_um2: 0.02, jc_max_ma_um2: 2.0, ..options(dir.path(), None) };
    let fresh = sweep::run(&o).unwrap().file;
    let text = std::fs::read_to_string(Path::new(ROOT).join("sweep.toml")).unwrap();
    let committed: sweep::SweepFile = toml::from_str(&text).unwrap();
    assert_eq!(committed.point.len(), fresh.point.len());
    for (a, b) in committed.point.iter().zip(&fresh.point) {
        for (name, x, y) in [
            ("fmin_db", a.fmin_db, b.fmin_db),
            ("rn_ohm", a.rn_ohm, b.rn_ohm),
            ("gopt_s", a.gopt_s, b.gopt_s),
            ("m_db", a.measure_db, b.measure_db),
        ] {
            assert!(
                (x - y).abs() <= 1e-9 * y.abs().max(1e-12),
                "{name} at jc {}: committed {x}, fresh {y}: run `make sweep`",
                a.jc_ma_um2
            );
        }
    }
    assert_eq!(committed.best.jc_ma_um2, fresh.best.jc_ma_um2);
}
