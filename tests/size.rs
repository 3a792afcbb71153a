use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use sura::design::{Assumptions, Design};
use sura::{net, size};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

// INPUTS

fn sweeps() -> Vec<PathBuf> {
    ["sweeps/sweep_nx1.toml", "sweeps/sweep_nx2.toml", "sweeps/sweep_nx5.toml", "sweep.toml"]
        .iter()
        .map(|f| Path::new(ROOT).join(f))
        .collect()
}

fn limits() -> PathBuf {
    Path::new(ROOT).join("signoff/lna.limits.toml")
}

fn record() -> String {
    std::fs::read_to_string(Path::new(ROOT).join("lna.toml")).unwrap()
}

fn assumptions() -> Assumptions {
    Design::parse(&record()).unwrap().assumptions.unwrap()
}

// SIZING

#[test]
fn committed_record_holds_what_size_computes() {
    let sw = size::load_sweeps(&sweeps()).unwrap();
    let d = Design::load(&Path::new(ROOT).join("lna.toml")).unwrap();
    let a = d.assumptions.as_ref().unwrap();
    let s = size::size_at(&sw, 50.0, size::idd_limit_ma(&limits()).unwrap(), d.size.jc_set_ma_um2, a).unwrap();
    let size = &d.size;
    assert_eq!(
        (size.nx, size.m),
        (s.nx, s.m),
        "lna.toml [size] is stale: run `sura size --rsopt 50` with its jc_set_ma_um2"
    );

    let close = |a: Option<f64>, b: f64, tol: f64, name: &str| {
        let a = a.unwrap_or_else(|| panic!("lna.toml [size] has no {name}"));
        assert!((a - b).abs() <= tol, "{name}: lna.toml {a}, size {b}");
    };
    close(size.jc_ma_um2, s.jc_ma_um2, 1e-6, "jc_ma_um2");
    close(size.ropt_ohm, s.ropt_ohm, 1e-3, "ropt_ohm");

    // M only where it is defined
    assert_eq!(size.measure_db.is_some(), s.measure_db.is_finite(), "m_db in lna.toml against size's");
    if s.measure_db.is_finite() {
        close(size.measure_db, s.measure_db, 1e-5, "m_db");
    }

    close(size.le_nh, s.le_nh, 1e-4, "le_nh");
    close(size.lb_nh, s.lb_nh, 1e-3, "lb_nh");
    assert_eq!(size.le_wires, Some(s.wires.count));
}

#[test]
fn the_current_limit_binds_and_its_cost_is_stated() {
    let sw = size::load_sweeps(&sweeps()).unwrap();
    let free = size::size(&sw, 50.0, 100.0, &assumptions()).unwrap();

    // idd 4 mA leaves (4 - 0.5) / 1.1 = 3.182 mA for the core.
    let s = size::size(&sw, 50.0, 4.0, &assumptions()).unwrap();
    assert!((s.core_limit_ma - 3.5 / 1.1).abs() < 1e-9);
    assert!(s.core_ma <= s.core_limit_ma, "{} mA over {} mA", s.core_ma, s.core_limit_ma);
    assert!(s.measure_cost_db > 0.0, "a binding limit must cost M: {}", s.measure_cost_db);

    // Cost against the free choice
    assert!((s.measure_cost_db - (s.measure_db - free.measure_db)).abs() < 1e-9);
}

#[test]
fn an_rsopt_out_of_reach_is_said_plainly() {
    let dir = tempfile::tempdir().unwrap();
    let rec = dir.path().join("lna.toml");
    std::fs::copy(Path::new(ROOT).join("lna.toml"), &rec).unwrap();
    let mut args: Vec<String> = vec!["size".into(), "--rsopt".into(), "10".into(), "--no-study".into()];
    args.extend(["--out".into(), rec.display().to_string(), "--limits".into(), limits().display().to_string()]);
    for s in sweeps() {
        args.extend(["--sweep".into(), s.display().to_string()]);
    }
    let out = std::process::Command::new(env!("CARGO_BIN_EXE_sura")).args(&args).output().unwrap();
    let text = String::from_utf8_lossy(&out.stdout);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    assert!(text.contains("Ropt NOT reached"), "{text}");
    let d = Design::load(&rec).unwrap();
    assert_eq!(d.size.ropt_reached, Some(false));
    assert!(d.size.ropt_ohm.unwrap() > 11.0, "Ropt {:?} counts as reached", d.size.ropt_ohm);
}

#[test]
fn writing_size_leaves_the_rest_of_the_record_alone() {
    let dir = tempfile::tempdir().unwrap();
    let rec = dir.path().join("lna.toml");
    let before = std::fs::read_to_string(Path::new(ROOT).join("lna.toml")).unwrap();
    std::fs::write(&rec, &before).unwrap();
    let sw = size::load_sweeps(&sweeps()).unwrap();
    let s = size::size(&sw, 40.0, 8.0, &assumptions()).unwrap();
    size::write_size(&rec, &s).unwrap();
    let after = std::fs::read_to_string(&rec).unwrap();

    // Record outside [size]
    let outside = |t: &str| -> String {
        let i = t.find("[size]").unwrap();
        let j = t[i..].find("\n[").map(|k| i + k).unwrap();
        let head = &t[..t[..i].rfind("\n\n").unwrap()];
        format!("{head}{}", &t[j..])
    };
    assert_eq!(outside(&before), outside(&after));
    assert!(!dir.path().join("lna.part").exists());
}

// REFUSALS

/// `sura size --rsopt 50 --no-study` on `text` as the record in `dir`.
fn size_on(dir: &Path, text: &str, args: &[&str]) -> Output {
    let rec = dir.join("lna.toml");
    std::fs::write(&rec, text).unwrap();
    let lim = limits();
    let mut all =
        vec!["size", "--rsopt", "50", "--no-study", "--out", rec.to_str().unwrap(), "--limits", lim.to_str().unwrap()];
    all.extend(args);
    Command::new(env!("CARGO_BIN_EXE_sura")).args(&all).current_dir(dir).output().unwrap()
}

/// A size run on the committed record that must fail and leave the record as it was.
fn sura_size(args: &[&str]) -> (bool, String) {
    let dir = tempfile::tempdir().unwrap();
    let out = size_on(dir.path(), &record(), args);
    assert_eq!(
        std::fs::read_to_string(dir.path().join("lna.toml")).unwrap(),
        record(),
        "a failed size run changed the record"
    );
    (out.status.success(), String::from_utf8_lossy(&out.stderr).to_string())
}

fn committed_sweeps() -> Vec<String> {
    sweeps().iter().flat_map(|p| ["--sweep".to_string(), p.display().to_string()]).collect()
}

#[test]
fn size_refuses_a_record_without_assumptions() {
    // Record without [assumptions]
    let record = record();
    let i = record.find("\n[assumptions]\n").unwrap();
    let start = record[..i].rfind("\n\n").unwrap() + 1;
    let end = record[i + 1..].find("\n\n").map(|k| i + 2 + k).unwrap();
    let bare = format!("{}{}", &record[..start], &record[end..]);
    Design::parse(&bare).unwrap();
    assert!(!bare.contains("wire_nh_per_mm"));

    // Refused, record unchanged
    let dir = tempfile::tempdir().unwrap();
    let sweeps = committed_sweeps();
    let out = size_on(dir.path(), &bare, &sweeps.iter().map(|s| s.as_str()).collect::<Vec<_>>());
    let err = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success() && err.contains("has no [assumptions]"), "{err}");
    assert_eq!(std::fs::read_to_string(dir.path().join("lna.toml")).unwrap(), bare);
}

/// wire_nh_per_mm = 0.8 on a copy of the record: size places longer emitter
/// wires for the same L_E, and every bench `sura net` writes has 0.8 nH/mm in
/// its emitter and supply wires.
#[test]
fn a_lower_wire_inductance_reaches_size_and_the_benches() {
    // Size
    let record = record();
    let text = record.replace("\nwire_nh_per_mm = 1.0 ", "\nwire_nh_per_mm = 0.8 ");
    assert_ne!(text, record);
    let d = Design::parse(&text).unwrap();
    let jc = d.size.jc_set_ma_um2.unwrap().to_string();
    let mut args = vec!["--jc", jc.as_str()];
    let sweeps = committed_sweeps();
    args.extend(sweeps.iter().map(|s| s.as_str()));
    let dir = tempfile::tempdir().unwrap();
    let out = size_on(dir.path(), &text, &args);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let rec = dir.path().join("lna.toml");
    let (was, now) = (&d.size, Design::load(&rec).unwrap().size);
    assert_eq!(now.le_wires, was.le_wires);
    assert!(now.le_length_mm.unwrap() > was.le_length_mm.unwrap() + 0.02, "{:?} mm", now.le_length_mm);
    assert!((now.le_nh.unwrap() - was.le_nh.unwrap()).abs() < 0.005, "{:?} nH", now.le_nh);

    // Benches
    let o =
        net::NetOptions { design: rec, root: dir.path().into(), limits: limits(), run_dir: dir.path().join("runs") };
    net::run(&o).unwrap();
    let (n, a) = (d.net.unwrap(), d.assumptions.unwrap());
    assert_eq!(a.vdd_wires, 1);
    let le0 = format!("\nle0 0 we0 {:.6}n\n", 0.8 * n.le_length_mm);
    let vdd = format!("\nlw_vdd vdd_b w_vdd {:.6}n\n", 0.8 * a.wire_mm);
    for bench in net::BENCHES {
        let text = std::fs::read_to_string(dir.path().join(format!("benches/{bench}.sp"))).unwrap();
        assert!(text.contains(&le0) && text.contains(&vdd), "{bench}: no {le0:?} or {vdd:?}");
        let committed = std::fs::read_to_string(Path::new(ROOT).join(format!("benches/{bench}.sp"))).unwrap();
        assert!(!committed.contains(&le0) && !committed.contains(&vdd), "{bench}");
    }
}

#[test]
fn missing_garbled_or_short_sweeps_fail_clearly() {
    let s: Vec<String> = sweeps().iter().map(|p| p.display().to_string()).collect();
    // Missing
    let (ok, err) = sura_size(&["--sweep", "nosuch.toml"]);
    assert!(!ok && err.contains("cannot read sweep nosuch.toml"), "{err}");

    // Garbled
    let dir = tempfile::tempdir().unwrap();
    let garbled = dir.path().join("garbled.toml");
    std::fs::write(&garbled, std::fs::read_to_string(&s[3]).unwrap().replace("fmin_db = ", "fmin_db = x")).unwrap();
    let (ok, err) =
        sura_size(&["--sweep", &s[0], "--sweep", &s[1], "--sweep", &s[2], "--sweep", garbled.to_str().unwrap()]);
    assert!(!ok && err.contains("does not parse"), "{err}");

    // Short or twice
    let (ok, err) = sura_size(&["--sweep", &s[0], "--sweep", &s[1], "--sweep", &s[3]]);
    assert!(!ok && err.contains("no sweep of Nx = 5"), "{err}");

    let (ok, err) =
        sura_size(&["--sweep", &s[0], "--sweep", &s[1], "--sweep", &s[2], "--sweep", &s[3], "--sweep", &s[3]]);
    assert!(!ok && err.contains("two sweeps of one Nx"), "{err}");

    let (ok, err) = sura_size(&["--rsopt", "0"]);
    assert!(!ok, "rsopt 0 passed: {err}");
}

// PARALLEL-UNITS STUDY

/// m = 1, 2, 4, 8, 16 separate instances and Nx = 1, 2, 5, 10 at the chosen
/// density: Fmin and Ropt x m, Ropt x Nx within the stated tolerances.
#[test]
fn parallel_units_study_holds_its_tolerances() {
    let sw = size::load_sweeps(&sweeps()).unwrap();
    let s = size::size(&sw, 50.0, 8.0, &assumptions()).unwrap();

    // Study at the chosen density
    let chosen = sw.iter().find(|f| f.nx == s.nx).unwrap();
    let dir = tempfile::tempdir().unwrap();
    let base = size::study_options(chosen, &s, &limits(), dir.path(), 2);
    let st = size::run_study(&base, s.nx, s.jc_ma_um2, &size::STUDY_M, &size::NX_REQUIRED).unwrap();
    let spread = size::spreads(&st).unwrap();
    println!("{}", size::study_report(&st, &spread));
    size::check_spreads(&spread).unwrap();

    // Ropt divides by m
    let r1 = st.by_m[0].2;
    let r16 = st.by_m[4].2;
    assert!((r1 / 16.0 / r16 - 1.0).abs() < size::TOL_STUDY_ROPT_M);
}

// SWEEP FIGURES

/// nx2_short.toml, points 13 to 15 of sweeps/sweep_nx2.toml with its [best] and
/// [least_f], with one value set: `at` is a point's index, or "best" or
/// "least_f". Written into `dir` as NAME.toml.
fn sweep_case(dir: &Path, name: &str, at: &str, field: &str, value: f64) -> PathBuf {
    let base = Path::new(ROOT).join("tests/cases/sweeps/nx2_short.toml");
    let mut doc: toml_edit::DocumentMut = std::fs::read_to_string(base).unwrap().parse().unwrap();
    let table = match at.parse::<usize>() {
        Ok(i) => doc["point"].as_array_of_tables_mut().unwrap().get_mut(i).unwrap(),
        Err(_) => doc[at].as_table_mut().unwrap(),
    };
    assert!(table.contains_key(field), "{at} has no {field}");
    table[field] = toml_edit::value(value);
    let path = dir.join(format!("{name}.toml"));
    std::fs::write(&path, doc.to_string()).unwrap();
    path
}

/// Each case sets one value of nx2_short.toml just past its bound, or to NaN
/// or infinity, and fails naming the file, the point and the field. The
/// bounds themselves load, as do the committed sweeps. A negative ic_ma would
/// otherwise reach [size] as a negative ic_unit_ma.
#[test]
fn a_sweep_figure_past_its_bound_fails_naming_file_point_and_field() {
    for s in sweeps() {
        size::load_sweep(&s).unwrap_or_else(|e| panic!("{}: {e:#}", s.display()));
    }
    let dir = tempfile::tempdir().unwrap();
    let base = size::load_sweep(&Path::new(ROOT).join("tests/cases/sweeps/nx2_short.toml")).unwrap();
    assert_eq!(base.point.len(), 3);

    // Bounds, Nx = 2: at most 2 stripes x 3.5 mA, and the fit's condition bound of 1e3.
    for (at, field, value) in
        [("0", "ic_ma", 7.0), ("1", "jc_ma_um2", sura::kit::JC_MAX_MA_UM2), ("2", "cond", 1e3), ("0", "cond", 1.0)]
    {
        let path = sweep_case(dir.path(), "edge", at, field, value);
        size::load_sweep(&path).unwrap_or_else(|e| panic!("{field} = {value} at {at}: {e:#}"));
    }

    // Just past them
    for (name, at, field, value, says) in [
        ("ic_ma_negative", "1", "ic_ma", -0.2238, "[[point]] 2 of 3"),
        ("ic_ma_zero", "0", "ic_ma", 0.0, "[[point]] 1 of 3"),
        ("ic_ma_past_icmax", "2", "ic_ma", 7.000001, "[[point]] 3 of 3"),
        ("jc_negative", "2", "jc_ma_um2", -1e-9, "[[point]] 3 of 3"),
        ("jc_past_icmax", "0", "jc_ma_um2", 55.6, "[[point]] 1 of 3"),
        ("fmin_zero", "1", "fmin_db", 0.0, "[[point]] 2 of 3"),
        ("rn_zero", "0", "rn_ohm", 0.0, "[[point]] 1 of 3"),
        ("gopt_negative", "2", "gopt_s", -1e-12, "[[point]] 3 of 3"),
        ("ga_zero", "1", "ga_db", 0.0, "[[point]] 2 of 3"),
        ("cond_below_1", "0", "cond", 0.999, "[[point]] 1 of 3"),
        ("cond_past_max", "2", "cond", 1000.001, "[[point]] 3 of 3"),
        ("m_db_nan", "1", "m_db", f64::NAN, "[[point]] 2 of 3"),
        ("s21_inf", "2", "s21_re", f64::INFINITY, "[[point]] 3 of 3"),
        ("bopt_nan", "0", "bopt_s", f64::NAN, "[[point]] 1 of 3"),
        ("best_ic_negative", "best", "ic_ma", -0.03049341, "[best]"),
        ("least_f_fmin_nan", "least_f", "fmin_db", f64::NAN, "[least_f]"),
    ] {
        let path = sweep_case(dir.path(), name, at, field, value);
        let e = format!("{:#}", size::load_sweep(&path).err().unwrap_or_else(|| panic!("{name} loaded")));
        assert!(e.contains(&path.display().to_string()), "{name}: {e}");
        assert!(e.contains(says) && e.contains(&format!("{field} = ")), "{name}: {e}");
    }
}

/// Through the binary: a sweep with a negative ic_ma is refused and the
/// record keeps its [size].
#[test]
fn size_refuses_a_sweep_with_a_negative_current() {
    let dir = tempfile::tempdir().unwrap();
    let s: Vec<String> = sweeps().iter().map(|p| p.display().to_string()).collect();
    let bad = sweep_case(dir.path(), "ic_ma_negative", "1", "ic_ma", -0.2238).display().to_string();
    let (ok, err) = sura_size(&["--sweep", &s[0], "--sweep", &bad, "--sweep", &s[2], "--sweep", &s[3]]);
    assert!(!ok && err.contains("ic_ma = -0.2238") && err.contains("ic_ma_negative.toml"), "{err}");
}
