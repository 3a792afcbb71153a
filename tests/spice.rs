use std::path::{Path, PathBuf};
use std::process::Command;

use sura::kit::Kit;
use sura::spice::{corners, run, run_all, Corner, Job, Values};

fn kit() -> Kit {
    Kit::open("ihp-sg13g2").expect("ihp-sg13g2 under $PDK_ROOT")
}

fn limits() -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("signoff/lna.limits.toml")
}

// RUNS AND ERRORS

const DIVIDER: &str = "\
resistor divider, 1 V across two 1 kohm
v1 in 0 1
r1 in out 1k
r2 out 0 1k
.control
op
let vout = v(out)
print vout
.endc
.end
";

#[test]
fn divider_gives_half_the_supply() {
    let tmp = tempfile::tempdir().unwrap();
    let folder = tmp.path().join("divider");
    let v = run(&kit(), &folder, DIVIDER, 1).unwrap();
    let vout = v.get("vout").unwrap();
    println!("divider: vout = {vout} V (run {})", folder.display());
    assert!((vout - 0.5).abs() < 1e-9, "vout = {vout} V");
    for file in ["deck.sp", ".spiceinit", "ngspice.log"] {
        assert!(folder.join(file).is_file(), "{file} missing in the run folder");
    }
    let log = std::fs::read_to_string(folder.join("ngspice.log")).unwrap();
    assert!(log.contains("vout = 5.000000e-01"), "{log}");
}

/// The run's error, which must name the run folder
fn run_error(name: &str, deck: &str) -> String {
    let tmp = tempfile::tempdir().unwrap();
    let folder = tmp.path().join(name);
    let e = run(&kit(), &folder, deck, 1).unwrap_err();
    let e = format!("{e:#}");
    println!("{name}: {e}");
    assert!(e.contains(&folder.display().to_string()), "the error does not name the folder: {e}");
    e
}

#[test]
fn syntax_error_fails() {
    // r1 without its value: ngspice 45 drops the line with a warning, exits 0 and
    // reports vout = 0.
    let deck = DIVIDER.replace("r1 in out 1k", "r1 in out");
    let e = run_error("syntax", &deck);
    assert!(e.contains("'r1 in out' is not a valid resistor instance line"), "{e}");

    let deck = DIVIDER.replace("r2 out 0 1k", "r2 out 0 {1k*(2}");
    let e = run_error("paren", &deck);
    assert!(e.contains("exit status: 1") && e.contains("Closing \")\" not found"), "{e}");
}

#[test]
fn missing_model_fails() {
    // npn13G2 without the kit's cornerHBT.lib
    let deck = "npn13G2 without its library\n\
                vc c 0 1.2\nvb b 0 0.85\nx1 c b 0 0 npn13G2 Nx=1\n\
                .control\nop\nprint i(vc)\n.endc\n.end\n";
    let e = run_error("missing_model", deck);
    assert!(e.contains("unknown subckt"), "{e}");
}

#[test]
fn silent_deck_fails() {
    let deck = "prints nothing\nv1 in 0 1\nr1 in 0 1k\n.control\nop\n.endc\n.end\n";
    let e = run_error("silent", deck);
    assert!(e.contains("printed no `name = value` line"), "{e}");
}

#[test]
fn missing_vector_fails() {
    let deck = DIVIDER.replace("print vout", "print vout v(nowhere)");
    let e = run_error("missing_vector", &deck);
    assert!(e.contains("vector nowhere is not available"), "{e}");
}

#[test]
fn infinite_value_fails() {
    let deck = DIVIDER.replace("print vout", "let g = ln(0)\nprint g");
    let e = run_error("infinite", &deck);
    assert!(e.contains("not finite") && e.contains("g = -inf"), "{e}");
}

#[test]
fn floating_node_fails() {
    // ngspice 45 finds this op by a transient op after singular matrix warnings and exits 0.
    let deck = DIVIDER.replace("r2 out 0 1k", "r2 out 0 1k\nc1 a b 1p");
    let e = run_error("floating", &deck);
    assert!(e.contains("Transient op started") || e.contains("source stepping failed"), "{e}");
}

// SEEDS

// A netlist random value (agauss in .param, through a resistor) and a
// control-language one (sgauss)
const RANDOM: &str = "\
random values
.param p = agauss(0, 1, 1)
v1 in 0 1
r1 in 0 {1k * (1 + 0.1 * p)}
.control
op
let i_r = -i(v1)
let g = sgauss(0)
print i_r g
.endc
.end
";

#[test]
fn one_seed_gives_one_draw() {
    let tmp = tempfile::tempdir().unwrap();
    let draw = |folder: &str, seed: u64| {
        let v = run(&kit(), &tmp.path().join(folder), RANDOM, seed).unwrap();
        let d = (v.get("i_r").unwrap(), v.get("g").unwrap());
        println!("seed {seed} (run {folder}): i_r = {} A, g = {}", d.0, d.1);
        d
    };
    let first = draw("seed5_a", 5);
    let again = draw("seed5_b", 5);
    let other = draw("seed7", 7);
    assert_eq!(first, again, "one seed, two draws");
    assert_ne!(first.0, other.0, "the netlist value did not change with the seed");
    assert_ne!(first.1, other.1, "the control value did not change with the seed");
}

// KIT AND CORNERS

/// One npn13G2 at a corner's model lines.
fn npn_op(corner: &Corner) -> String {
    format!("one npn13G2 at Vbe 0.85 V, Vce 1.2 V\n{}{NPN_OP_BODY}", corner.lib_lines())
}

const NPN_OP_BODY: &str = "\
vc c 0 1.2
vb b 0 0.85
x1 c b 0 0 npn13G2 Nx=1
.control
op
let ic_a = -i(vc)
print ic_a
.endc
.end
";

/// npn_op_whatever_pdk_the_parent_has runs this test again in child processes with
/// PDK=sky130A and with PDK removed, and the child first checks that it got that
/// environment.
#[test]
fn npn_op_in_this_environment() {
    match std::env::var("SURA_SPICE_PARENT_PDK").as_deref() {
        Ok("unset") => assert!(std::env::var_os("PDK").is_none(), "PDK is set"),
        Ok(pdk) => assert_eq!(std::env::var("PDK").as_deref(), Ok(pdk)),
        Err(_) => {}
    }
    let tmp = tempfile::tempdir().unwrap();
    let folder = tmp.path().join("npn_op");
    let typ = corners(&limits()).unwrap().into_iter().find(|c| c.name == "typ").unwrap();
    let v = run(&kit(), &folder, &npn_op(&typ), 1).unwrap();
    let ic = v.get("ic_a").unwrap();
    println!(
        "npn13G2 Nx=1 at Vbe 0.85 V: Ic = {:.4} mA (PDK={:?}, run {})",
        ic * 1e3,
        std::env::var("PDK").ok(),
        folder.display()
    );
    // Sanity bound only: a forward-biased HBT conducts, and less than the 10 mA of
    // a shorted 1.2 V supply across anything it would see here.
    assert!(ic > 1e-6 && ic < 1e-2, "Ic = {ic} A");
}

/// The kit's .spiceinit reads $PDK_ROOT/$PDK, so the run must work whatever PDK the
/// parent process has, sky130A or none.
#[test]
fn npn_op_whatever_pdk_the_parent_has() {
    let me = std::env::current_exe().unwrap();
    for parent_pdk in [Some("sky130A"), None] {
        let mut child = Command::new(&me);
        child.args(["npn_op_in_this_environment", "--exact", "--nocapture", "--test-threads=1"]);
        match parent_pdk {
            Some(pdk) => child.env("PDK", pdk).env("SURA_SPICE_PARENT_PDK", pdk),
            None => child.env_remove("PDK").env("SURA_SPICE_PARENT_PDK", "unset"),
        };
        let out = child.output().unwrap();
        let stdout = String::from_utf8_lossy(&out.stdout);
        let stderr = String::from_utf8_lossy(&out.stderr);
        println!("parent PDK {parent_pdk:?}:\n{stdout}");
        assert!(out.status.success(), "parent PDK {parent_pdk:?}:\n{stdout}\n{stderr}");
        // The filter must have found the test: a run of no test also succeeds.
        assert!(stdout.contains("1 passed"), "parent PDK {parent_pdk:?}:\n{stdout}");
    }
}

#[test]
fn signoff_corners_run_in_ngspice() {
    let cs = corners(&limits()).unwrap();
    let names: Vec<&str> = cs.iter().map(|c| c.name.as_str()).collect();
    assert_eq!(names, ["typ", "fast", "slow", "cold_slow", "hot_fast", "hot_mixed", "cold_mixed"]);
    let sections: Vec<[&str; 4]> =
        cs.iter().map(|c| [c.process.as_str(), c.hbt.as_str(), c.res.as_str(), c.cap.as_str()]).collect();
    assert_eq!(
        sections,
        [
            ["tt", "typ", "typ", "typ"],
            ["ff", "bcs", "bcs", "bcs"],
            ["ss", "wcs", "wcs", "wcs"],
            ["ss", "wcs", "wcs", "wcs"],
            ["ff", "bcs", "bcs", "bcs"],
            ["ff", "bcs", "wcs", "wcs"],
            ["ss", "wcs", "bcs", "bcs"]
        ]
    );
    let temps: Vec<f64> = cs.iter().map(|c| c.temp_c).collect();
    assert_eq!(temps, [27.0, -40.0, 85.0, -40.0, 85.0, 85.0, -40.0]);
    assert!(cs.iter().all(|c| c.vdd == 1.8));

    // Each corner's lines in ngspice, biasing one npn13G2
    let tmp = tempfile::tempdir().unwrap();
    let jobs: Vec<Job> =
        cs.iter().map(|c| Job { folder: tmp.path().join(&c.name), deck: npn_op(c), seed: 1 }).collect();
    for (c, r) in cs.iter().zip(run_all(&kit(), jobs, 2, false)) {
        let ic = r.unwrap().get("ic_a").unwrap();
        println!("corner {} ({} C): npn13G2 Nx=1 at Vbe 0.85 V gives Ic = {:.4} mA", c.name, c.temp_c, ic * 1e3);
        assert!(ic > 0.0, "corner {}: Ic = {ic} A", c.name);
    }
}

#[test]
fn corner_with_unknown_process_fails() {
    let tmp = tempfile::tempdir().unwrap();
    let path = tmp.path().join("limits.toml");
    std::fs::write(&path, "[[corner]]\nname = \"odd\"\nprocess = \"xx\"\nvdd = 1.8\ntemp = 27\n").unwrap();
    let e = corners(&path).unwrap_err().to_string();
    assert!(e.contains("process = \"xx\""), "{e}");
}

#[test]
fn limits_without_corner_fail() {
    let tmp = tempfile::tempdir().unwrap();
    let path = tmp.path().join("limits.toml");
    std::fs::write(&path, "kit = \"ihp-sg13g2\"\n[[spec]]\nname = \"nf\"\nmax = 1.8\n").unwrap();
    let e = corners(&path).unwrap_err().to_string();
    assert!(e.contains("no [[corner]] table"), "{e}");
}

// PARALLEL RUNS

#[test]
fn run_all_keeps_job_order() {
    let tmp = tempfile::tempdir().unwrap();
    let deck = |k: usize| {
        // Job 0 runs a long transient so that it ends after the others
        let tran = if k == 0 { "tran 1n 2m\n" } else { "" };
        let print = if k == 2 { "print v(nowhere)\n" } else { "" };
        format!(
            "job {k}\nv1 in 0 1\nr1 in out 1k\nc1 out 0 1n\n\
             .control\nop\n{tran}{print}let job = {k}\nprint job\n.endc\n.end\n"
        )
    };
    let jobs: Vec<Job> =
        (0..4).map(|k| Job { folder: tmp.path().join(format!("job{k}")), deck: deck(k), seed: 1 }).collect();
    let results = run_all(&kit(), jobs, 2, true);
    assert_eq!(results.len(), 4);
    let ended = |k: usize| {
        let log = tmp.path().join(format!("job{k}/ngspice.log"));
        std::fs::metadata(log).unwrap().modified().unwrap()
    };
    // The order check means something only if job 0 ended last.
    assert!((1..4).all(|k| ended(0) > ended(k)), "job 0 did not end last");
    for (k, r) in results.iter().enumerate() {
        match (k, r) {
            (2, Err(e)) => assert!(e.to_string().contains("job2"), "{e}"),
            (2, Ok(_)) => panic!("job 2 prints a missing vector and must fail"),
            (_, r) => assert_eq!(r.as_ref().unwrap().get("job").unwrap(), k as f64),
        }
    }
}

#[test]
fn run_all_refuses_a_shared_folder() {
    let tmp = tempfile::tempdir().unwrap();
    let job = Job { folder: tmp.path().join("one"), deck: DIVIDER.to_string(), seed: 1 };
    let results = run_all(&kit(), vec![job.clone(), job], 2, false);
    assert_eq!(results[0].as_ref().unwrap().get("vout").unwrap(), 0.5);
    let e = results[1].as_ref().unwrap_err().to_string();
    assert!(e.contains("of job 0"), "{e}");
}

// SURA SPICE

fn sura_spice(deck: &str, name: &str) -> (std::process::Output, tempfile::TempDir) {
    let dir = tempfile::tempdir().unwrap();
    let file = dir.path().join(name);
    if !deck.is_empty() {
        std::fs::write(&file, deck).unwrap();
    }
    let out = std::process::Command::new(env!("CARGO_BIN_EXE_sura"))
        .args(["spice", file.to_str().unwrap(), "--run-dir"])
        .arg(dir.path().join("run"))
        .output()
        .unwrap();
    (out, dir)
}

#[test]
fn sura_spice_prints_figures_and_fails_on_an_error() {
    let (out, _d) = sura_spice(
        "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n",
        "ok.sp",
    );
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let v = Values::parse(&String::from_utf8(out.stdout).unwrap(), "sura spice");
    assert!((v.get("half").unwrap() - 1.0).abs() < 1e-9);

    // A vector that does not exist, where ngspice goes on with exit status 0
    let (out, _d) = sura_spice(
        "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(nowhere)\nprint half\n.endc\n.end\n",
        "bad.sp",
    );
    assert!(!out.status.success() && out.stdout.is_empty());

    // No deck
    let (out, _d) = sura_spice("", "missing.sp");
    assert!(!out.status.success() && String::from_utf8_lossy(&out.stderr).contains("cannot read deck"));
}

/// Every run reads one OpenMP thread from its .spiceinit, because ngspice ignores
/// OMP_NUM_THREADS and would start a thread for each CPU it may use.
#[test]
fn every_run_has_one_thread() {
    let tmp = tempfile::tempdir().unwrap();
    let folder = tmp.path().join("threads");
    let deck = "* threads\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet threads = $num_threads\nprint threads\n.endc\n.end\n";
    let v = run(&kit(), &folder, deck, 1).unwrap();
    assert_eq!(v.get("threads").unwrap(), 1.0);
    let init = std::fs::read_to_string(folder.join(".spiceinit")).unwrap();
    assert!(init.ends_with(sura::spice::ONE_THREAD), "{init}");
}
