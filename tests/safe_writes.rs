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

// ERRORS

/// Runs sura with stderr on `err` and stdout dropped
fn sura_err(args: &[&str], cwd: &Path, err: Stdio) -> Output {
    Command::new(env!("CARGO_BIN_EXE_sura"))
        .args(args)
        .current_dir(cwd)
        .stdin(Stdio::null())
        .stdout(Stdio::null())
        .stderr(err)
        .output()
        .unwrap()
}

/// Every write to /dev/full fails with ENOSPC.
fn full() -> Stdio {
    std::fs::OpenOptions::new().write(true).open("/dev/full").unwrap().into()
}

/// Every write to a pipe whose reader has gone fails with EPIPE.
fn gone() -> Stdio {
    let (reader, writer) = std::io::pipe().unwrap();
    drop(reader);
    writer.into()
}

/// Not built stays 2 and a failure 1, where a panicking error print would exit 101.
#[test]
fn a_stderr_that_takes_nothing_keeps_the_exit_code() {
    let tmp = tempfile::tempdir().unwrap();
    let missing = tmp.path().join("nosuch.toml");
    for (err, on) in [(full as fn() -> Stdio, "/dev/full"), (gone, "a closed pipe")] {
        for (args, code) in
            [(vec!["trim", "lna.toml"], 2), (vec!["check", "lna.toml"], 2), (vec!["net", missing.to_str().unwrap()], 1)]
        {
            let o = sura_err(&args, tmp.path(), err());
            assert_eq!(o.status.code(), Some(code), "sura {args:?} with stderr on {on}: {:?}", o.status);
        }
    }
}

#[test]
fn size_refuses_no_workers_before_the_record_and_the_report() {
    let tmp = tempfile::tempdir().unwrap();
    let rec = tmp.path().join("lna.toml");
    std::fs::write(&rec, record()).unwrap();
    let runs = tmp.path().join("runs");
    let mut args: Vec<String> =
        size_args("50", rec.to_str().unwrap()).into_iter().filter(|a| a != "--no-study").collect();
    args.extend(["--workers".into(), "0".into(), "--run-dir".into(), runs.display().to_string()]);
    let o = Command::new(env!("CARGO_BIN_EXE_sura")).args(&args).current_dir(tmp.path()).output().unwrap();
    let e = stderr(&o);
    assert!(!o.status.success() && e.contains("workers = 0"), "{e}");
    assert!(o.stdout.is_empty(), "size printed first:\n{}", String::from_utf8_lossy(&o.stdout));
    assert_eq!(std::fs::read_to_string(&rec).unwrap(), record());
    assert!(!runs.exists(), "the refused run made its run folder");

    // Refused before the record is read, so a missing record is not what it reports
    std::fs::remove_file(&rec).unwrap();
    let o = Command::new(env!("CARGO_BIN_EXE_sura")).args(&args).current_dir(tmp.path()).output().unwrap();
    let e = stderr(&o);
    assert!(!o.status.success() && e.contains("workers = 0"), "{e}");
}

/// link/lna.toml -> ../real/lna.toml
#[test]
fn size_writes_a_linked_record_at_its_file() {
    let tmp = tempfile::tempdir().unwrap();
    let (real, link) = (tmp.path().join("real"), tmp.path().join("link"));
    std::fs::create_dir(&real).unwrap();
    std::fs::create_dir(&link).unwrap();
    let moved = record().replacen("\nm = 9\n", "\nm = 28\n", 1);
    std::fs::write(real.join("lna.toml"), &moved).unwrap();
    let rec = link.join("lna.toml");
    std::os::unix::fs::symlink("../real/lna.toml", &rec).unwrap();
    let o = sura_size("50", &rec, Stdio::null());
    assert!(o.status.success(), "{}", stderr(&o));
    assert!(std::fs::symlink_metadata(&rec).unwrap().file_type().is_symlink(), "the link became a file");
    let after = std::fs::read_to_string(real.join("lna.toml")).unwrap();
    assert!(after.contains("\n[size]\nnx = 10\nm = 9\n"), "the real record kept its [size]");
    assert_eq!(files_under(tmp.path()), ["link/lna.toml", "real/lna.toml"]);
}

/// Refused before the report, for root too
#[test]
fn size_refuses_a_read_only_record() {
    use std::os::unix::fs::PermissionsExt;
    let tmp = tempfile::tempdir().unwrap();
    let rec = tmp.path().join("lna.toml");
    std::fs::write(&rec, record()).unwrap();
    std::fs::set_permissions(&rec, std::fs::Permissions::from_mode(0o444)).unwrap();
    let o = sura_size("50", &rec, Stdio::piped());
    let e = stderr(&o);
    assert!(!o.status.success() && e.contains("lna.toml") && e.contains("read-only"), "{e}");
    assert!(o.stdout.is_empty(), "size printed first:\n{}", String::from_utf8_lossy(&o.stdout));
    assert_eq!(std::fs::metadata(&rec).unwrap().permissions().mode() & 0o777, 0o444);
}

/// The FIFO stands for every device: no test writes at one.
#[test]
fn sweep_refuses_an_out_that_is_no_regular_file() {
    use std::os::unix::fs::FileTypeExt;
    let tmp = tempfile::tempdir().unwrap();
    let fifo = tmp.path().join("fifo");
    assert!(Command::new("mkfifo").arg(&fifo).status().unwrap().success());
    let link = tmp.path().join("tofifo");
    std::os::unix::fs::symlink(&fifo, &link).unwrap();
    sweep_refused(tmp.path(), &fifo, &[], "a FIFO, not a regular file");
    sweep_refused(tmp.path(), &link, &[], "a FIFO, not a regular file");
    assert!(std::fs::metadata(&fifo).unwrap().file_type().is_fifo());
    assert!(std::fs::symlink_metadata(&link).unwrap().file_type().is_symlink());
}

// SWEEP

/// A two-point sweep with its run folder at dir/runs
fn sura_sweep(dir: &Path, out: &Path, extra: &[&str]) -> Output {
    let runs = dir.join("runs");
    let limits = root("signoff/lna.limits.toml");
    let mut args = vec!["sweep", "--points", "2", "--jc-min", "0.35", "--jc-max", "0.5", "--workers", "2"];
    args.extend([
        "--run-dir",
        runs.to_str().unwrap(),
        "--out",
        out.to_str().unwrap(),
        "--limits",
        limits.to_str().unwrap(),
    ]);
    args.extend(extra);
    sura(&args, dir)
}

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

/// A sweep that must fail with `says` before its first simulation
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

/// clap takes `-1.4e9` for a flag unless the command allows negative numbers.
#[test]
fn a_negative_number_gets_the_options_own_message() {
    let tmp = tempfile::tempdir().unwrap();
    sweep_refused(tmp.path(), &tmp.path().join("s.toml"), &["--freq", "-1.4e9"], "freq = -1400000000");

    // size --rsopt -50
    let rec = tmp.path().join("lna.toml");
    std::fs::write(&rec, record()).unwrap();
    let o = sura(&size_args("-50", rec.to_str().unwrap()), Path::new(ROOT));
    let e = stderr(&o);
    assert!(!o.status.success() && e.contains("rsopt = -50"), "{e}");
}

// SIZE

fn size_args(rsopt: &str, out: &str) -> Vec<String> {
    let mut a: Vec<String> =
        ["size", "--rsopt", rsopt, "--no-study", "--jc", "1.123", "--out", out].iter().map(|s| s.to_string()).collect();
    for s in ["sweeps/sweep_nx1.toml", "sweeps/sweep_nx2.toml", "sweeps/sweep_nx5.toml", "sweep.toml"] {
        a.push("--sweep".into());
        a.push(root(s).display().to_string());
    }
    a.push("--limits".into());
    a.push(root("signoff/lna.limits.toml").display().to_string());
    a
}

fn sura_size(rsopt: &str, out: &Path, stdout: Stdio) -> Output {
    let args = size_args(rsopt, out.to_str().unwrap());
    Command::new(env!("CARGO_BIN_EXE_sura"))
        .args(&args)
        .current_dir(out.parent().unwrap())
        .stdout(stdout)
        .output()
        .unwrap()
}

/// `sura size | head -1`, the reader gone before size prints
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

#[test]
fn size_reads_the_record_before_the_report() {
    // Missing
    let tmp = tempfile::tempdir().unwrap();
    let missing = tmp.path().join("lna.toml");
    let o = sura_size("50", &missing, Stdio::piped());
    assert!(!o.status.success(), "{}", stderr(&o));
    assert!(o.stdout.is_empty(), "size printed its report first:\n{}", String::from_utf8_lossy(&o.stdout));
    assert!(stderr(&o).contains("lna.toml"), "{}", stderr(&o));

    // Garbled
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
/// after it and every file the run left outside runs/.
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

/// The record with one table taken out, its comment block too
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

/// [net] derived for m = 9 in a record whose [size] says m = 28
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

#[test]
fn a_net_write_error_names_the_file_and_writes_nothing() {
    let (o, _, left) = net_on(&record(), |dir| std::fs::write(dir.join("benches"), "a file, not a folder").unwrap());
    let e = stderr(&o);
    assert!(!o.status.success() && e.contains("benches"), "{e}");
    assert_eq!(left, ["benches", "lna.toml"]);
}

/// Refused while another run holds ROOT/build/net, with or without [net] to
/// derive. Two net runs into one --root left benches of two records (dc.sp at
/// one code, sp.sp and stab.sp at another).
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

/// The names in `dir`, not below it
fn names_in(dir: &Path) -> Vec<String> {
    let mut names: Vec<String> =
        std::fs::read_dir(dir).unwrap().map(|e| e.unwrap().file_name().to_string_lossy().into_owned()).collect();
    names.sort();
    names
}

/// `sura tile` into `out` with `leaf`, a script in tests/cases/, and TMPDIR
/// set to `tmpdir`.
fn sura_tile(rec: &Path, out: &Path, leaf: &str, tmpdir: &Path) -> Command {
    let mut cmd = Command::new(env!("CARGO_BIN_EXE_sura"));
    let script = root(&format!("tests/cases/{leaf}"));
    cmd.args([
        "tile",
        rec.to_str().unwrap(),
        "--out",
        out.to_str().unwrap(),
        "--leaf-script",
        script.to_str().unwrap(),
    ])
    .current_dir(ROOT)
    .env("TMPDIR", tmpdir)
    .stdin(Stdio::null());
    cmd
}

/// Two tile runs into one --out left the GDS of one design beside the LEF of
/// the other, and the first one's ring check read the second one's GDS.
#[test]
fn a_tile_into_an_out_in_use_is_refused() {
    let tmp = tempfile::tempdir().unwrap();
    let rec = tmp.path().join("lna.toml");
    std::fs::write(&rec, record()).unwrap();
    let out = tmp.path().join("build");
    std::fs::create_dir(&out).unwrap();
    let held = std::fs::File::create(out.join("sura.lock")).unwrap();
    held.try_lock().unwrap();
    let o = sura(&["tile", rec.to_str().unwrap(), "--out", out.to_str().unwrap()], Path::new(ROOT));
    let e = stderr(&o);
    assert!(!o.status.success() && e.contains(&format!("run folder {} is in use", out.display())), "{e}");
    assert_eq!(files_under(&out), ["sura.lock"], "the refused run wrote into OUT");
    assert_eq!(names_in(&out), ["sura.lock"], "the refused run made a folder in OUT");
}

/// The leaf script writes klayout's pid and then blocks on a FIFO that no one
/// opens, so sura is killed while its klayout child runs. A SIGKILL gives sura
/// no chance to remove klayout's folder, which is why that folder lies inside
/// OUT, where the next tile run removes it. TMPDIR is the test's own folder and
/// must hold only what the test put there afterwards.
#[test]
fn a_killed_tile_leaves_no_klayout_and_no_file() {
    let tmp = tempfile::tempdir().unwrap();
    let rec = tmp.path().join("lna.toml");
    std::fs::write(&rec, record()).unwrap();
    let fifo = tmp.path().join("block.fifo");
    assert!(Command::new("mkfifo").arg(&fifo).status().unwrap().success());
    let pid_file = tmp.path().join("klayout.pid");
    let out = tmp.path().join("build");
    let mut child = sura_tile(&rec, &out, "blocking_leaf.py", tmp.path())
        .env("SURA_TEST_PID_FILE", &pid_file)
        .env("SURA_TEST_FIFO", &fifo)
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
    let ours = ["block.fifo", "build", "klayout.pid", "lna.toml"];
    assert_eq!(names_in(tmp.path()), ours, "the killed run left something in its TMPDIR");
    // In OUT: the lock file and the killed run's klayout folder, nothing else;
    // no gds/ or lef/, and no file outside that folder.
    let names = names_in(&out);
    assert!(names.len() == 2 && names[0].starts_with(".leaf-") && names[1] == "sura.lock", "left in OUT: {names:?}");
    let stray: Vec<String> = files_under(&out)
        .into_iter()
        .filter(|f| f != "sura.lock" && !f.starts_with(&format!("{}/", names[0])))
        .collect();
    assert!(stray.is_empty(), "left in OUT: {stray:?}");

    // The next run into OUT removes the killed run's folder, and its own.
    let o = sura_tile(&rec, &out, "failing_leaf.py", tmp.path()).output().unwrap();
    let e = stderr(&o);
    assert!(!o.status.success() && e.contains("failing_leaf.py failed"), "{e}");
    assert_eq!(names_in(&out), ["sura.lock"]);
    assert_eq!(files_under(&out), ["sura.lock"]);
    assert_eq!(names_in(tmp.path()), ours, "the second run left something in its TMPDIR");
}

#[test]
fn sweep_out_takes_only_an_earlier_sweep() {
    let tmp = tempfile::tempdir().unwrap();
    let earlier = tmp.path().join("sweep.toml");
    std::fs::copy(root("sweeps/sweep_nx2.toml"), &earlier).unwrap();
    sura::sweep::check_out(&earlier).unwrap();
    sura::sweep::check_out(&tmp.path().join("new.toml")).unwrap();
    let other = tmp.path().join("notes.toml");
    std::fs::write(&other, "title = \"not a sweep\"\n").unwrap();
    let e = format!("{:#}", sura::sweep::check_out(&other).unwrap_err());
    assert!(e.contains("is no sweep file"), "{e}");
    let e = format!("{:#}", sura::sweep::check_out(tmp.path()).unwrap_err());
    assert!(e.contains("is a folder"), "{e}");
}

// SPICE

const DIVIDER: &str =
    "* divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nlet half = v(b)\nprint half\n.endc\n.end\n";

/// `sura spice` on the divider into dir/rd. An open of a FIFO in the run folder
/// can block forever, so the run is killed, and the test fails, if it has not
/// ended after 2400 polls of 25 ms.
fn sura_spice_guarded(dir: &Path) -> Output {
    let deck = dir.join("good.sp");
    std::fs::write(&deck, DIVIDER).unwrap();
    let mut child = Command::new(env!("CARGO_BIN_EXE_sura"))
        .args(["spice", deck.to_str().unwrap(), "--run-dir", dir.join("rd").to_str().unwrap()])
        .current_dir(dir)
        .stdin(Stdio::null())
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap();
    for _ in 0..2400 {
        if child.try_wait().unwrap().is_some() {
            return child.wait_with_output().unwrap();
        }
        std::thread::sleep(std::time::Duration::from_millis(25));
    }
    child.kill().unwrap();
    child.wait().unwrap();
    panic!("sura spice into {} had not ended after 60 s and was killed", dir.join("rd").display());
}

/// A `sura spice` that must fail naming rd/`file` and `says`, with `prepare`
/// run on the run folder first. Returns the run folder.
fn spice_refused(dir: &Path, file: &str, says: &str, prepare: impl FnOnce(&Path)) -> PathBuf {
    let rd = dir.join("rd");
    std::fs::create_dir(&rd).unwrap();
    prepare(&rd);
    let o = sura_spice_guarded(dir);
    let e = stderr(&o);
    assert!(!o.status.success() && e.contains(&rd.join(file).display().to_string()) && e.contains(says), "{e}");
    assert!(o.stdout.is_empty(), "spice printed figures:\n{}", String::from_utf8_lossy(&o.stdout));
    rd
}

fn mkfifo(path: &Path) {
    assert!(Command::new("mkfifo").arg(path).status().unwrap().success());
}

fn make_read_only(path: &Path) {
    use std::os::unix::fs::PermissionsExt;
    std::fs::write(path, "old\n").unwrap();
    std::fs::set_permissions(path, std::fs::Permissions::from_mode(0o444)).unwrap();
}

fn is_fifo(path: &Path) -> bool {
    use std::os::unix::fs::FileTypeExt;
    std::fs::symlink_metadata(path).unwrap().file_type().is_fifo()
}

/// ngspice.log is written after ngspice ends, so the refusal must come before
/// the deck is written.
#[test]
fn spice_refuses_a_fifo_at_its_log_before_ngspice() {
    let tmp = tempfile::tempdir().unwrap();
    let rd =
        spice_refused(tmp.path(), "ngspice.log", "a FIFO, not a regular file", |rd| mkfifo(&rd.join("ngspice.log")));
    assert!(is_fifo(&rd.join("ngspice.log")));
    assert_eq!(names_in(&rd), ["ngspice.log", "sura.lock"], "the refused run wrote its deck");
}

#[test]
fn spice_refuses_a_fifo_at_its_deck() {
    let tmp = tempfile::tempdir().unwrap();
    let rd = spice_refused(tmp.path(), "deck.sp", "a FIFO, not a regular file", |rd| mkfifo(&rd.join("deck.sp")));
    assert!(is_fifo(&rd.join("deck.sp")));
    assert_eq!(names_in(&rd), ["deck.sp", "sura.lock"]);
}

/// Refused for root too
#[test]
fn spice_refuses_a_read_only_deck() {
    let tmp = tempfile::tempdir().unwrap();
    let rd = spice_refused(tmp.path(), "deck.sp", "read-only", |rd| make_read_only(&rd.join("deck.sp")));
    assert_eq!(std::fs::read_to_string(rd.join("deck.sp")).unwrap(), "old\n");
    assert_eq!(names_in(&rd), ["deck.sp", "sura.lock"]);
}

/// Refused for root too
#[test]
fn spice_refuses_a_read_only_spiceinit() {
    let tmp = tempfile::tempdir().unwrap();
    let rd = spice_refused(tmp.path(), ".spiceinit", "read-only", |rd| make_read_only(&rd.join(".spiceinit")));
    assert_eq!(std::fs::read_to_string(rd.join(".spiceinit")).unwrap(), "old\n");
    assert_eq!(names_in(&rd), [".spiceinit", "sura.lock"]);
}

/// A second run into the same folder replaces the first one's files.
#[test]
fn spice_runs_again_in_its_run_folder() {
    let tmp = tempfile::tempdir().unwrap();
    for _ in 0..2 {
        let o = sura_spice_guarded(tmp.path());
        assert!(o.status.success(), "{}", stderr(&o));
        assert_eq!(String::from_utf8_lossy(&o.stdout), "half = 1.000000e+00\n");
    }
    assert_eq!(names_in(&tmp.path().join("rd")), [".spiceinit", "deck.sp", "ngspice.log", "sura.lock"]);
}
