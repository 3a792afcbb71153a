//! Bad inputs and interrupted runs, as the sura binary sees them: what each
//! command refuses before its first simulation, and what it leaves behind.

use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

fn root(rel: &str) -> PathBuf {
    Path::new(ROOT).join(rel)
}

fn sura<S: AsRef<std::ffi::OsStr>>(args: &[S], cwd: &Path) -> Output {
    Command::new(env!("CARGO_BIN_EXE_sura")).args(args).current_dir(cwd).stdin(Stdio::null()).output().unwrap()
}

fn stderr(o: &Output) -> String {
    String::from_utf8_lossy(&o.stderr).into_owned()
}

fn record() -> String {
    std::fs::read_to_string(root("lna.toml")).unwrap()
}

/// Every file under `dir`, as paths relative to it.
fn files_under(dir: &Path) -> Vec<String> {
    let mut found = vec![];
    let mut todo = vec![dir.to_path_buf()];
    while let Some(d) = todo.pop() {
        let Ok(entries) = std::fs::read_dir(&d) else { continue };
        for e in entries {
            let p = e.unwrap().path();
            if p.is_dir() {
                todo.push(p);
            } else {
                found.push(p.strip_prefix(dir).unwrap().display().to_string());
            }
        }
    }
    found.sort();
    found
}

// SWEEP

/// A two-point sweep with its run folder at dir/runs.
fn sura_sweep(dir: &Path, out: &Path, extra: &[&str]) -> Output {
    let runs = dir.join("runs");
    let limits = root("signoff/lna.limits.toml");
    let mut args = vec!["sweep", "--points", "2", "--jc-min", "0.35", "--jc-max", "0.5", "--workers", "2"];
    args.extend(["--run-dir", runs.to_str().unwrap(), "--out", out.to_str().unwrap(), "--limits", limits.to_str().unwrap()]);
    args.extend(extra);
    sura(&args, dir)
}

/// Two sweeps in one run folder overwrote each other's decks: the second is
/// refused while the first holds the folder.
#[test]
fn a_sweep_into_a_run_folder_in_use_is_refused() {
    let tmp = tempfile::tempdir().unwrap();
    let runs = tmp.path().join("runs");
    std::fs::create_dir(&runs).unwrap();
    let held = std::fs::File::create(runs.join("sura.lock")).unwrap();
    held.try_lock().unwrap();
    let out = tmp.path().join("s.toml");
    let o = sura_sweep(tmp.path(), &out, &[]);
    let e = stderr(&o);
    assert!(!o.status.success() && e.contains("is in use"), "{e}");
    assert!(!out.exists());
    assert_eq!(files_under(&runs), ["sura.lock"], "the refused run simulated");
}

/// A sweep that must fail with `says` before its first simulation.
fn sweep_refused(dir: &Path, out: &Path, extra: &[&str], says: &str) {
    let o = sura_sweep(dir, out, extra);
    let e = stderr(&o);
    assert!(!o.status.success() && e.contains(says), "{e}");
    assert!(!dir.join("runs").exists(), "the refused run simulated");
}

#[test]
fn sweep_refuses_an_out_that_holds_a_design_record() {
    let tmp = tempfile::tempdir().unwrap();
    let rec = tmp.path().join("lna.toml");
    std::fs::write(&rec, record()).unwrap();
    sweep_refused(tmp.path(), &rec, &[], "design record");
    assert_eq!(std::fs::read_to_string(&rec).unwrap(), record());
}

#[test]
fn sweep_checks_its_out_before_the_first_simulation() {
    let tmp = tempfile::tempdir().unwrap();
    sweep_refused(tmp.path(), &tmp.path().join("nosuch/s.toml"), &[], "nosuch/s.toml");
}

/// `--freq -1.4e9` reached clap as an unknown flag `-1`.
#[test]
fn a_negative_number_gets_the_options_own_message() {
    let tmp = tempfile::tempdir().unwrap();
    sweep_refused(tmp.path(), &tmp.path().join("s.toml"), &["--freq", "-1.4e9"], "freq = -1400000000");

    let rec = tmp.path().join("lna.toml");
    std::fs::write(&rec, record()).unwrap();
    let o = sura(&size_args("-50", rec.to_str().unwrap()), Path::new(ROOT));
    let e = stderr(&o);
    assert!(!o.status.success() && e.contains("rsopt = -50"), "{e}");
}

// SIZE

fn size_args(rsopt: &str, out: &str) -> Vec<String> {
    let mut a: Vec<String> = ["size", "--rsopt", rsopt, "--no-study", "--jc", "1.123", "--out", out].iter().map(|s| s.to_string()).collect();
    for s in ["sweep_nx1.toml", "sweep_nx2.toml", "sweep_nx5.toml", "sweep.toml"] {
        a.push("--sweep".into());
        a.push(root(s).display().to_string());
    }
    a.push("--limits".into());
    a.push(root("signoff/lna.limits.toml").display().to_string());
    a
}

fn sura_size(rsopt: &str, out: &Path, stdout: Stdio) -> Output {
    let args = size_args(rsopt, out.to_str().unwrap());
    Command::new(env!("CARGO_BIN_EXE_sura")).args(&args).current_dir(out.parent().unwrap()).stdout(stdout).output().unwrap()
}

/// `sura size | head -1`: the reader goes away before size prints.
#[test]
fn size_exits_quietly_on_a_closed_pipe() {
    let tmp = tempfile::tempdir().unwrap();
    let rec = tmp.path().join("lna.toml");
    std::fs::write(&rec, record()).unwrap();
    let (reader, writer) = std::io::pipe().unwrap();
    drop(reader);
    let o = sura_size("50", &rec, writer.into());
    let e = stderr(&o);
    assert!(o.status.success() && !e.contains("panicked"), "{:?}: {e}", o.status);
    let after = std::fs::read_to_string(&rec).unwrap();
    assert!(after.contains("\n[size]\nnx = 10\nm = 9\n"), "size did its work all the same");
}

/// A record that is missing or garbled is found before the report prints.
#[test]
fn size_reads_the_record_before_the_report() {
    let tmp = tempfile::tempdir().unwrap();
    let missing = tmp.path().join("lna.toml");
    let o = sura_size("50", &missing, Stdio::piped());
    assert!(!o.status.success(), "{}", stderr(&o));
    assert!(o.stdout.is_empty(), "size printed its report first:\n{}", String::from_utf8_lossy(&o.stdout));
    assert!(stderr(&o).contains("lna.toml"), "{}", stderr(&o));

    std::fs::write(&missing, record().replace("[size]", "[size")).unwrap();
    let o = sura_size("50", &missing, Stdio::piped());
    assert!(!o.status.success() && o.stdout.is_empty(), "{}", stderr(&o));
}

// NET

fn net_args(rec: &Path, dir: &Path) -> Vec<String> {
    vec![
        "net".into(),
        rec.display().to_string(),
        "--root".into(),
        dir.display().to_string(),
        "--run-dir".into(),
        dir.join("runs").display().to_string(),
        "--limits".into(),
        root("signoff/lna.limits.toml").display().to_string(),
    ]
}

/// Runs `sura net` on `text` in a fresh folder; returns the run, the record
/// after it and every file the run left.
fn net_on(text: &str, prepare: impl FnOnce(&Path)) -> (Output, String, Vec<String>) {
    let tmp = tempfile::tempdir().unwrap();
    let rec = tmp.path().join("lna.toml");
    std::fs::write(&rec, text).unwrap();
    prepare(tmp.path());
    let args = net_args(&rec, tmp.path());
    let o = Command::new(env!("CARGO_BIN_EXE_sura")).args(&args).current_dir(tmp.path()).output().unwrap();
    let after = std::fs::read_to_string(&rec).unwrap();
    let mut left = files_under(tmp.path());
    left.retain(|f| !f.starts_with("runs/"));
    (o, after, left)
}

/// The record with one table taken out, its comment block too.
fn without_table(text: &str, table: &str) -> String {
    let head = format!("\n[{table}]\n");
    let at = text.find(&head).unwrap_or_else(|| panic!("no [{table}]"));
    let start = text[..at].rfind("\n\n").map(|i| i + 1).unwrap_or(at);
    let end = text[at + 1..].find("\n\n").map(|i| at + 2 + i).unwrap_or(text.len());
    format!("{}{}", &text[..start], &text[end..])
}

#[test]
fn a_net_that_fails_writes_nothing() {
    let bare = without_table(&without_table(&record(), "assumptions"), "net");
    assert!(!bare.contains("[net]") && !bare.contains("[assumptions]"));
    let (o, after, left) = net_on(&bare, |_| {});
    let e = stderr(&o);
    assert!(!o.status.success() && e.contains("[assumptions]"), "{e}");
    assert_eq!(after, bare, "the failed run wrote into the record");
    assert_eq!(left, ["lna.toml"]);
}

#[test]
fn net_refuses_an_unknown_kit() {
    let (o, _, left) = net_on(&record().replace("kit = \"ihp-sg13g2\"", "kit = \"nokit\""), |_| {});
    let e = stderr(&o);
    assert!(!o.status.success() && e.contains("unknown kit \"nokit\""), "{e}");
    assert_eq!(left, ["lna.toml"]);
}

/// `sura size --rsopt 50 --out lna.toml` moves m from 9 to 28; [net] still
/// holds the values derived for m = 9.
#[test]
fn net_refuses_a_net_derived_for_another_size() {
    let text = record();
    assert!(text.contains("\n[size]\nnx = 10\nm = 9\n"));
    let moved = text.replacen("\nm = 9\n", "\nm = 28\n", 1);
    let (o, after, left) = net_on(&moved, |_| {});
    let e = stderr(&o);
    assert!(!o.status.success() && e.contains("m = 9") && e.contains("m = 28"), "{e}");
    assert_eq!(after, moved);
    assert_eq!(left, ["lna.toml"]);
}

/// A folder that cannot be written is found before anything is written, and
/// named.
#[test]
fn a_net_write_error_names_the_file_and_writes_nothing() {
    let (o, _, left) = net_on(&record(), |dir| std::fs::write(dir.join("benches"), "a file, not a folder").unwrap());
    let e = stderr(&o);
    assert!(!o.status.success() && e.contains("benches"), "{e}");
    assert_eq!(left, ["benches", "lna.toml"]);
}

/// Two net runs into one --root left benches of two records (dc.sp at one
/// code, sp.sp and stab.sp at another). A run is refused while another holds
/// ROOT/build/net, before it writes or simulates anything; with or without
/// [net] to derive.
#[test]
fn a_net_into_an_output_folder_in_use_is_refused() {
    let bare = without_table(&record(), "net");
    for text in [record(), bare] {
        let mut held = None;
        let (o, after, left) = net_on(&text, |dir| {
            let out = dir.join("build/net");
            std::fs::create_dir_all(&out).unwrap();
            let f = std::fs::File::create(out.join("sura.lock")).unwrap();
            f.try_lock().unwrap();
            held = Some(f);
        });
        drop(held);
        let e = stderr(&o);
        assert!(!o.status.success() && e.contains("is in use") && e.contains("--root"), "{e}");
        assert_eq!(after, text, "the refused run wrote into the record");
        assert_eq!(left, ["build/net/sura.lock", "lna.toml"], "the refused run wrote under cells/ or benches/");
    }
}

// TILE

fn process_gone(pid: u32) -> bool {
    match std::fs::read_to_string(format!("/proc/{pid}/stat")) {
        Err(_) => true,
        // A zombie has ended; it waits only for its reaper.
        Ok(stat) => stat.rsplit_once(')').is_some_and(|(_, rest)| rest.trim_start().starts_with('Z')),
    }
}

/// The leaf script writes klayout's pid and then blocks on a FIFO that no one
/// opens, so sura is killed while its klayout child runs. A SIGKILL gives sura
/// no chance to remove klayout's temporary folder, so the run gets a TMPDIR
/// inside the test's own folder to avoid leaving one in /tmp.
#[test]
fn a_killed_tile_leaves_no_klayout_and_no_file() {
    let tmp = tempfile::tempdir().unwrap();
    let rec = tmp.path().join("lna.toml");
    std::fs::write(&rec, record()).unwrap();
    let fifo = tmp.path().join("block.fifo");
    assert!(Command::new("mkfifo").arg(&fifo).status().unwrap().success());
    let pid_file = tmp.path().join("klayout.pid");
    let out = tmp.path().join("build");
    let script = root("tests/cases/blocking_leaf.py");
    let mut child = Command::new(env!("CARGO_BIN_EXE_sura"))
        .args(["tile", rec.to_str().unwrap(), "--out", out.to_str().unwrap(), "--leaf-script", script.to_str().unwrap()])
        .env("SURA_TEST_PID_FILE", &pid_file)
        .env("SURA_TEST_FIFO", &fifo)
        .env("TMPDIR", tmp.path())
        .stdout(Stdio::null())
        .stderr(Stdio::null())
        .spawn()
        .unwrap();
    let mut pid = None;
    for _ in 0..1200 {
        if let Some(p) = std::fs::read_to_string(&pid_file).ok().and_then(|t| t.trim().parse::<u32>().ok()) {
            pid = Some(p);
            break;
        }
        std::thread::sleep(std::time::Duration::from_millis(25));
    }
    let pid = pid.expect("klayout never started the leaf script");
    child.kill().unwrap();
    child.wait().unwrap();
    let mut gone = false;
    for _ in 0..400 {
        if process_gone(pid) {
            gone = true;
            break;
        }
        std::thread::sleep(std::time::Duration::from_millis(25));
    }
    if !gone {
        let _ = Command::new("kill").arg("-9").arg(pid.to_string()).status();
    }
    assert!(gone, "klayout (pid {pid}) outlived the killed sura tile");
    assert!(files_under(&out).is_empty(), "left behind: {:?}", files_under(&out));
}

/// An earlier sweep is replaced; a design record, any other file or a folder
/// is not.
#[test]
fn sweep_out_takes_only_an_earlier_sweep() {
    let tmp = tempfile::tempdir().unwrap();
    let earlier = tmp.path().join("sweep.toml");
    std::fs::copy(root("sweep_nx2.toml"), &earlier).unwrap();
    sura::sweep::check_out(&earlier).unwrap();
    sura::sweep::check_out(&tmp.path().join("new.toml")).unwrap();
    let other = tmp.path().join("notes.toml");
    std::fs::write(&other, "title = \"not a sweep\"\n").unwrap();
    let e = format!("{:#}", sura::sweep::check_out(&other).unwrap_err());
    assert!(e.contains("is no sweep file"), "{e}");
    let e = format!("{:#}", sura::sweep::check_out(tmp.path()).unwrap_err());
    assert!(e.contains("is a folder"), "{e}");
}
