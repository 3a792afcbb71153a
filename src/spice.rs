use anyhow::{anyhow, bail, Context, Result};
use indicatif::{ProgressBar, ProgressStyle};
use serde::Deserialize;
use std::collections::{BTreeMap, HashMap};
use std::fs;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};

use crate::files::{check_writable, write_whole};
use crate::kit::Kit;

// CORNERS

// Sections of the kit's corner files (libs.tech/ngspice/models/corner*.lib)
const MOS_SECTIONS: &[&str] = &["tt", "ss", "ff", "sf", "fs"];
const HBT_SECTIONS: &[&str] = &["typ", "bcs", "wcs"];
const RES_SECTIONS: &[&str] = &["typ", "bcs", "wcs"];
const CAP_SECTIONS: &[&str] = &["typ", "bcs", "wcs"];

/// One process corner, as a `[[corner]]` table of the limits file gives it.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Corner {
    pub name: String,
    pub process: String, // section of cornerMOSlv.lib: tt, ss, ff, sf or fs
    #[serde(default = "typ")]
    pub hbt: String, // section of cornerHBT.lib: typ, bcs or wcs
    #[serde(default = "typ")]
    pub res: String, // section of cornerRES.lib
    #[serde(default = "typ")]
    pub cap: String, // section of cornerCAP.lib
    pub vdd: f64,
    #[serde(rename = "temp")]
    pub temp_c: f64,
}

fn typ() -> String {
    "typ".to_string()
}

impl Corner {
    /// The kit's corner sections and the temperature, as deck lines. Only
    /// corners() checks the section names against the kit's.
    pub fn lib_lines(&self) -> String {
        format!("{}.temp {}\n", self.lib_lines_without_temp(), self.temp_c)
    }

    /// The .lib lines alone, for a deck that sets another temperature. The
    /// thick-oxide MOS library loads beside the thin one at the same corner,
    /// because the trim DAC's switches are sg13_hv devices.
    pub fn lib_lines_without_temp(&self) -> String {
        format!(
            ".lib cornerHBT.lib hbt_{}\n\
             .lib cornerMOSlv.lib mos_{}\n\
             .lib cornerMOShv.lib mos_{}\n\
             .lib cornerRES.lib res_{}\n\
             .lib cornerCAP.lib cap_{}\n",
            self.hbt, self.process, self.process, self.res, self.cap
        )
    }

    fn check(&self) -> Result<()> {
        let fields = [
            ("process", &self.process, MOS_SECTIONS, "cornerMOSlv.lib", "mos_"),
            ("hbt", &self.hbt, HBT_SECTIONS, "cornerHBT.lib", "hbt_"),
            ("res", &self.res, RES_SECTIONS, "cornerRES.lib", "res_"),
            ("cap", &self.cap, CAP_SECTIONS, "cornerCAP.lib", "cap_"),
        ];
        for (key, value, sections, file, prefix) in fields {
            if !sections.contains(&value.as_str()) {
                bail!(
                    "corner {}: {key} = {value:?} is no section of the kit's {file} \
                     (it has {prefix}{})",
                    self.name,
                    sections.join(&format!(", {prefix}"))
                );
            }
        }
        if !self.vdd.is_finite() || self.vdd <= 0.0 {
            bail!("corner {}: vdd = {} V is not a supply", self.name, self.vdd);
        }
        if !self.temp_c.is_finite() {
            bail!("corner {}: temp = {} C is not a temperature", self.name, self.temp_c);
        }
        Ok(())
    }
}

/// The corners of a limits file (signoff/lna.limits.toml). Its other tables are not read here.
pub fn corners(limits: &Path) -> Result<Vec<Corner>> {
    let text = fs::read_to_string(limits).with_context(|| format!("cannot read limits file {}", limits.display()))?;
    corners_from_str(&text).map_err(|e| anyhow!("limits file {}: {e:#}", limits.display()))
}

fn corners_from_str(text: &str) -> Result<Vec<Corner>> {
    #[derive(Deserialize)]
    struct Limits {
        #[serde(default)]
        corner: Vec<Corner>,
    }
    let limits: Limits = toml::from_str(text)?;
    if limits.corner.is_empty() {
        bail!("no [[corner]] table: every run needs its corners from this file");
    }
    let mut seen = Vec::new();
    for c in &limits.corner {
        c.check()?;
        if seen.contains(&c.name) {
            bail!("corner {} is given twice", c.name);
        }
        seen.push(c.name.clone());
    }
    Ok(limits.corner)
}

// VALUES

#[derive(Debug, Clone, PartialEq)]
enum Entry {
    Real(f64),
    /// ngspice prints a complex scalar as `re,im`.
    Complex(f64, f64),
    /// A `name = ...` line whose right side is no number, or a name printed twice with
    /// different values. Asking for it fails, quoting why.
    Bad(String),
}

/// The `name = value` lines of one run's stdout, as `print` writes scalars and a
/// deck echoes its figures (`echo "sp.nf_max_db = $&nf_max_db"`).
///
/// A `.meas` line may carry its interval after the value
/// (`gavg = -7.8e+00 from= 1.0e+06 to= 1.0e+09`); the value is the figure before it.
/// A complex value (`s_1_1 = 9.97e-01,-4.98e-02`) is read by get_complex only: get fails on
/// it, so the real part is never taken for the figure.
#[derive(Debug, Clone, Default)]
pub struct Values {
    source: String,                             // the run folder, for errors
    entries: BTreeMap<String, (Entry, String)>, // name -> (value, its line)
}

impl Values {
    /// `source` names the text in errors.
    pub fn parse(text: &str, source: &str) -> Values {
        let mut entries: BTreeMap<String, (Entry, String)> = BTreeMap::new();
        for line in text.lines() {
            let Some((name, entry)) = value_line(line) else {
                continue;
            };
            let line = line.trim().to_string();
            match entries.get_mut(name) {
                Some((old, old_line)) if *old != entry => {
                    *old = Entry::Bad(format!("printed twice: \"{old_line}\" and \"{line}\""));
                }
                Some(_) => {}
                None => {
                    entries.insert(name.to_string(), (entry, line));
                }
            }
        }
        Values { source: source.to_string(), entries }
    }

    /// A real value. Fails on a missing name, a complex or garbled value, nan or inf.
    pub fn get(&self, name: &str) -> Result<f64> {
        match self.entry(name)? {
            Entry::Real(v) if v.is_finite() => Ok(*v),
            Entry::Real(_) => bail!("{name} is not finite in {}: \"{}\"", self.source, self.line(name)),
            Entry::Complex(..) => {
                bail!("{name} is complex in {}: \"{}\"; ask get_complex", self.source, self.line(name))
            }
            Entry::Bad(why) => bail!("{name} is not a number in {}: {why}", self.source),
        }
    }

    /// A complex value as (re, im). A real value is read with im = 0.
    pub fn get_complex(&self, name: &str) -> Result<(f64, f64)> {
        let (re, im) = match self.entry(name)? {
            Entry::Real(v) => (*v, 0.0),
            Entry::Complex(re, im) => (*re, *im),
            Entry::Bad(why) => bail!("{name} is not a number in {}: {why}", self.source),
        };
        if !re.is_finite() || !im.is_finite() {
            bail!("{name} is not finite in {}: \"{}\"", self.source, self.line(name));
        }
        Ok((re, im))
    }

    /// The `name = value` lines read, one per name, in name order.
    pub fn lines(&self) -> impl Iterator<Item = &str> {
        self.entries.values().map(|(_, line)| line.as_str())
    }

    /// Every name read, garbled ones too.
    pub fn names(&self) -> impl Iterator<Item = &str> {
        self.entries.keys().map(String::as_str)
    }

    fn entry(&self, name: &str) -> Result<&Entry> {
        match self.entries.get(name) {
            Some((e, _)) => Ok(e),
            None => {
                let known: Vec<&str> = self.names().collect();
                bail!("{} printed no value {name} (it printed: {})", self.source, known.join(", "))
            }
        }
    }

    fn line(&self, name: &str) -> &str {
        self.entries.get(name).map(|(_, l)| l.as_str()).unwrap_or("")
    }

    fn first_non_finite(&self) -> Option<&str> {
        self.entries.values().find_map(|(e, line)| match e {
            Entry::Real(v) if !v.is_finite() => Some(line.as_str()),
            Entry::Complex(re, im) if !re.is_finite() || !im.is_finite() => Some(line.as_str()),
            _ => None,
        })
    }

    fn has_numbers(&self) -> bool {
        self.entries.values().any(|(e, _)| !matches!(e, Entry::Bad(_)))
    }
}

// The name must be one word: lines such as `Doing analysis at TEMP = 27.000000
// and TNOM = 27.000000` have spaces left of `=` and are not values.
fn value_line(line: &str) -> Option<(&str, Entry)> {
    let (name, text) = line.split_once('=')?;
    let name = name.trim();
    if name.is_empty() || name.contains(char::is_whitespace) {
        return None;
    }
    let entry = value_of(text.trim()).unwrap_or_else(|| Entry::Bad(format!("\"{}\" is not a number", line.trim())));
    Some((name, entry))
}

fn value_of(text: &str) -> Option<Entry> {
    let mut words = text.split_whitespace();
    let head = words.next()?;
    let tail: Vec<&str> = words.collect();
    // `.meas` appends its interval as `from= a to= b` or `at= f`.
    let interval = tail.len().is_multiple_of(2)
        && tail.chunks(2).all(|kv| {
            kv[0].ends_with('=')
                && kv[0].len() > 1
                && kv[0][..kv[0].len() - 1].chars().all(|c| c.is_ascii_alphabetic())
                && kv[1].parse::<f64>().is_ok()
        });
    if !interval {
        return None;
    }
    match head.split_once(',') {
        Some((re, im)) => Some(Entry::Complex(re.parse().ok()?, im.parse().ok()?)),
        None => Some(Entry::Real(head.parse().ok()?)),
    }
}

// RUNS

// Texts that fail a run, matched in lower case anywhere in a line of stdout or stderr,
// beside any line that begins with the word "error" (is_error_line). Each was printed
// by this machine's ngspice 45 for a faulty deck, several with exit status 0. The one
// exception is "no such vector": the binary holds it, but a missing vector gave the
// checkvalid line in every deck tried here.
const ERROR_TEXTS: &[&str] = &[
    "error:",
    "fatal error",
    // numparam's prefix for an error in a .param or {expression}, followed by
    // `Closing ")" not found.`. The fatal exit comes lines later and says less.
    "netlist line no.",
    "simulation interrupted",
    // A floating node: ngspice warns "singular matrix", gmin and source stepping fail,
    // and it finds an op by a transient op whose voltages depend on gmin, not on the
    // circuit. A "singular matrix" warning that gmin stepping then clears is no failure.
    // The kit's npn13G2 prints one at 85 C (a NaN in its self-heating limiter during
    // Newton steps), and "Dynamic gmin stepping completed" follows with a proper op.
    "transient op started",
    "source stepping failed",
    "timestep too small",
    "simulation(s) aborted",
    "dc solution failed",
    "no such vector",
    "no such variable",
    "no such command",
    // `Warning from checkvalid: vector foo is not available or has zero length.`
    "is not available or has zero length",
    // `Warning: 'r1 in out' is not a valid resistor instance line, ignored!` The line is
    // dropped and the run goes on without it.
    "is not a valid",
    "can't find model",
    "unknown subckt",
    "too few parameters",
    // `.meas tran x when v(in)=5 failed!`
    "failed!",
    // `Warning: Cannot convert 'option seed=0' to seed value, skipped!` The run would
    // not be repeatable.
    "to seed value",
];

fn is_error_line(line: &str) -> bool {
    let l = line.trim().to_ascii_lowercase();
    let starts_error =
        l.strip_prefix("error").is_some_and(|rest| !rest.starts_with(|c: char| c.is_ascii_alphanumeric() || c == '_'));
    starts_error || ERROR_TEXTS.iter().any(|t| l.contains(t))
}

// The first error line with up to two lines after it, which often name the deck line
// and the cause
fn error_line(text: &str) -> Option<String> {
    let lines: Vec<&str> = text.lines().collect();
    let at = lines.iter().position(|l| is_error_line(l))?;
    let quoted: Vec<&str> = lines[at..].iter().take(3).take_while(|l| !l.trim().is_empty()).map(|l| l.trim()).collect();
    Some(quoted.join(" | "))
}

/// ngspice 45 takes `.option seed=N` for 1 <= N <= 2^31 - 1. Outside that it warns,
/// skips the option and seeds from the clock.
pub const SEED_MAX: u64 = i32::MAX as u64;

// The seed goes in as `.option seed=N` after the title line. In ngspice 45 that one
// option seeds both the netlist's random functions (agauss, gauss, unif in .param)
// and the control language's (sgauss, sunif). `set rndseed=N` in .spiceinit seeds
// only the control language, and .param values then still change from run to run.
fn seeded(deck: &str, seed: u64) -> Result<String> {
    if !(1..=SEED_MAX).contains(&seed) {
        bail!("seed {seed} is outside 1 to {SEED_MAX}, the seeds ngspice 45 takes");
    }
    let (title, rest) = deck.split_once('\n').unwrap_or((deck, ""));
    let t = title.trim_start().to_ascii_lowercase();
    if t.starts_with('.') && !t.starts_with(".title") {
        bail!(
            "the deck's first line \"{title}\" is a dot command: ngspice reads the first line \
             as the title and drops it"
        );
    }
    if deck.lines().any(|l| {
        let l = l.trim_start().to_ascii_lowercase();
        l.starts_with(".option") && l.contains("seed")
    }) {
        bail!("the deck sets its own seed; run sets it from its seed argument");
    }
    Ok(format!("{title}\n.option seed={seed}\n{rest}"))
}

/// Appended to the kit's .spiceinit in every run folder. ngspice ignores
/// OMP_NUM_THREADS and starts an OpenMP thread for every CPU it may run on, so
/// runs sharing two CPUs spin against each other (two runs of the currents deck
/// on two CPUs took 6.1 s each against 1.4 s with one thread).
pub const ONE_THREAD: &str = "\n* one OpenMP thread a run\nset num_threads=1\n";

/// Runs `deck` in `folder` (made if missing; one folder per run) and reads its values.
/// The folder keeps the deck (deck.sp), a copy of the kit's .spiceinit with ONE_THREAD and the log
/// (ngspice.log, with the exit status, stdout and stderr), each written by
/// write_whole. A read-only file, FIFO or device at any of them fails the run
/// before ngspice starts.
///
/// Fails, naming the folder and quoting the line, on a non-zero exit, an ngspice error
/// line (ERROR_TEXTS), a nan or inf value, or a deck that prints no `name = value` line.
pub fn run(kit: &Kit, folder: &Path, deck: &str, seed: u64) -> Result<Values> {
    let at = folder.display();
    let deck = seeded(deck, seed).map_err(|e| anyhow!("ngspice run {at}: {e}"))?;
    fs::create_dir_all(folder).with_context(|| format!("cannot make run folder {at}"))?;

    // Every file is checked before ngspice starts. The log is written only after
    // ngspice ends, and a refusal then would throw the run away.
    let deck_file = folder.join("deck.sp");
    let init_file = folder.join(".spiceinit");
    let log_file = folder.join("ngspice.log");
    for path in [&deck_file, &init_file, &log_file] {
        check_writable(path)?;
    }

    // ngspice reads .spiceinit from its current folder before the home folder, so
    // this copy is the one it reads.
    let spiceinit = kit.dir().join("libs.tech/ngspice/.spiceinit");
    let mut init = fs::read(&spiceinit).with_context(|| format!("cannot read {}", spiceinit.display()))?;
    init.extend_from_slice(ONE_THREAD.as_bytes());
    write_whole(&init_file, &init)?;
    write_whole(&deck_file, deck.as_bytes())?;

    // The child gets PDK and PDK_ROOT from the kit. The .spiceinit finds the OSDI
    // models and the model folder through $PDK_ROOT/$PDK, and this machine
    // exports PDK=sky130A.
    let mut cmd = Command::new("ngspice");
    cmd.arg("-b").arg("deck.sp").current_dir(folder).env("OMP_NUM_THREADS", "1").stdin(Stdio::null());
    kit.env(&mut cmd);
    crate::files::dies_with_parent(&mut cmd);
    let out = cmd.output().context("ngspice did not start; it must be on PATH")?;
    let stdout = String::from_utf8_lossy(&out.stdout);
    let stderr = String::from_utf8_lossy(&out.stderr);
    let text = format!("# ngspice -b deck.sp: {}\n# stdout\n{stdout}\n# stderr\n{stderr}", out.status);
    write_whole(&log_file, text.as_bytes())?;

    // Exit status and error lines
    let error = error_line(&stderr).or_else(|| error_line(&stdout));
    if !out.status.success() {
        let last = stderr.lines().rev().find(|l| !l.trim().is_empty()).unwrap_or("");
        bail!(
            "ngspice run {at}: {}: \"{}\" (ngspice.log there has the whole output)",
            out.status,
            error.as_deref().unwrap_or(last)
        );
    }
    if let Some(line) = error {
        bail!("ngspice run {at}: \"{line}\" (ngspice.log there has the whole output)");
    }

    // Values
    let values = Values::parse(&stdout, &format!("ngspice run {at}"));
    if let Some(line) = values.first_non_finite() {
        bail!("ngspice run {at}: a value is not finite: \"{line}\"");
    }
    if !values.has_numbers() {
        bail!("ngspice run {at} printed no `name = value` line: the deck must print its figures");
    }
    Ok(values)
}

/// `sura spice`: a deck file run in `folder`, its figures as `name = value` lines.
pub fn command(deck: &Path, folder: &Path, kit: &str) -> Result<String> {
    let text = fs::read_to_string(deck).with_context(|| format!("cannot read deck {}", deck.display()))?;
    figures_of_run(&Kit::open(kit)?, folder, &text, "spice")
}

/// A deck run in a folder that this run holds, its figures as `name = value` lines.
pub fn figures_of_run(kit: &Kit, folder: &Path, deck: &str, what: &str) -> Result<String> {
    let _lock = crate::files::claim_run_folder(folder, what)?;
    let values = run(kit, folder, deck, 1)?;
    Ok(values.lines().map(|l| format!("{l}\n")).collect())
}

#[derive(Debug, Clone)]
pub struct Job {
    pub folder: PathBuf,
    pub deck: String,
    pub seed: u64,
}

/// Runs the jobs with at most `workers` ngspice at once (0 counts as 1); results in job
/// order. The caller picks `workers`; sura's default is the machine's available_parallelism.
/// A job whose folder an earlier job has fails without running: two runs in one folder
/// would overwrite each other's deck and log.
pub fn run_all(kit: &Kit, jobs: Vec<Job>, workers: usize, progress: bool) -> Vec<Result<Values>> {
    let mut results: Vec<Option<Result<Values>>> = (0..jobs.len()).map(|_| None).collect();
    let mut first_of: HashMap<&Path, usize> = HashMap::new();
    for (i, job) in jobs.iter().enumerate() {
        if let Some(&j) = first_of.get(job.folder.as_path()) {
            results[i] = Some(Err(anyhow!("job {i} has the run folder {} of job {j}", job.folder.display())));
        } else {
            first_of.insert(&job.folder, i);
        }
    }
    let todo: Vec<usize> = (0..jobs.len()).filter(|&i| results[i].is_none()).collect();

    // Workers taking the next job
    let bar = if progress {
        let style =
            ProgressStyle::with_template("{bar:40} {pos}/{len} ngspice runs, {elapsed}").expect("a fixed template");
        ProgressBar::new(todo.len() as u64).with_style(style)
    } else {
        ProgressBar::hidden()
    };
    let next = AtomicUsize::new(0);
    let workers = workers.clamp(1, todo.len().max(1));
    std::thread::scope(|s| {
        let threads: Vec<_> = (0..workers)
            .map(|_| {
                s.spawn(|| {
                    let mut done = Vec::new();
                    while let Some(&i) = todo.get(next.fetch_add(1, Ordering::Relaxed)) {
                        let job = &jobs[i];
                        done.push((i, run(kit, &job.folder, &job.deck, job.seed)));
                        bar.inc(1);
                    }
                    done
                })
            })
            .collect();
        for t in threads {
            let done = t.join().unwrap_or_else(|p| std::panic::resume_unwind(p));
            for (i, r) in done {
                results[i] = Some(r);
            }
        }
    });
    bar.finish_and_clear();
    results.into_iter().map(|r| r.expect("every job ran or was refused")).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn values(text: &str) -> Values {
        Values::parse(text, "test text")
    }

    #[test]
    fn real_values_parse() {
        let v = values("x = 1.5e-3\ny = -2\nv(out) = 5.000000e-01\n");
        assert_eq!(v.get("x").unwrap(), 1.5e-3);
        assert_eq!(v.get("y").unwrap(), -2.0);
        assert_eq!(v.get("v(out)").unwrap(), 0.5);
    }

    #[test]
    fn nan_inf_missing_and_garbled_fail_when_asked() {
        let v = values("a = nan\nb = inf\nc = -inf\nd = -nan\nz = 1.2.3\ne = \n");
        for name in ["a", "b", "c", "d"] {
            let e = v.get(name).unwrap_err().to_string();
            assert!(e.contains("not finite"), "{e}");
        }
        let e = v.get("z").unwrap_err().to_string();
        assert!(e.contains("1.2.3") && e.contains("not a number"), "{e}");
        assert!(v.get("e").is_err());
        let e = v.get("w").unwrap_err().to_string();
        assert!(e.contains("printed no value w"), "{e}");
        assert_eq!(v.first_non_finite(), Some("a = nan"));
    }

    #[test]
    fn complex_values_are_read_by_get_complex_only() {
        let v = values("s_1_1 = 9.97e-01,-4.98e-02\nx = 2\n");
        let e = v.get("s_1_1").unwrap_err().to_string();
        assert!(e.contains("complex"), "{e}");
        assert_eq!(v.get_complex("s_1_1").unwrap(), (0.997, -0.0498));
        assert_eq!(v.get_complex("x").unwrap(), (2.0, 0.0));
        assert!(values("q = 1,nan\n").get_complex("q").is_err());
    }

    #[test]
    fn meas_interval_is_not_the_value() {
        // ngspice's line for `meas ac gavg avg vdb(out) from=1e6 to=1e9`
        let v = values(include_str!("../tests/fixtures/ngspice45/meas_line.txt"));
        assert_eq!(v.get("gavg").unwrap(), -7.829419);
        assert!(values("g = 1 2 3\n").get("g").is_err());
    }

    #[test]
    fn sentences_with_equals_are_not_values() {
        let v = values("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n");
        assert!(!v.has_numbers());
        assert_eq!(v.names().count(), 0);
    }

    #[test]
    fn a_name_printed_twice_differently_fails() {
        let v = values("k = 1\nk = 1\nm = 1\nm = 2\n");
        assert_eq!(v.get("k").unwrap(), 1.0);
        let e = v.get("m").unwrap_err().to_string();
        assert!(e.contains("printed twice"), "{e}");
    }

    #[test]
    fn ngspice_error_lines_are_found() {
        let errors = include_str!("../tests/fixtures/ngspice45/error_lines.txt");
        let good = include_str!("../tests/fixtures/ngspice45/good_run_lines.txt");
        assert_eq!((errors.lines().count(), good.lines().count()), (15, 5), "a fixture lost lines");
        for line in errors.lines() {
            assert!(is_error_line(line), "{line}");
        }
        for line in good.lines() {
            assert!(!is_error_line(line), "{line}");
        }
        for line in ["error_db = 3", "v(out) = 5.000000e-01"] {
            assert!(!is_error_line(line), "{line}");
        }
        let quoted =
            error_line("x\nError on line 4 or its substitute:\n  .foo bar\n unimplemented dot command '.foo'\nnext\n");
        assert_eq!(
            quoted.as_deref(),
            Some("Error on line 4 or its substitute: | .foo bar | unimplemented dot command '.foo'")
        );
    }

    #[test]
    fn seed_goes_after_the_title() {
        let d = seeded("divider\nv1 a 0 1\n.end\n", 7).unwrap();
        assert_eq!(d, "divider\n.option seed=7\nv1 a 0 1\n.end\n");
        for seed in [0, SEED_MAX + 1] {
            let e = seeded("t\n.end\n", seed).unwrap_err().to_string();
            assert!(e.contains(&format!("seed {seed} is outside")), "{e}");
        }
        let e = seeded(".lib cornerHBT.lib hbt_typ\n.end\n", 1).unwrap_err().to_string();
        assert!(e.contains("title"), "{e}");
        let e = seeded("t\n.option seed=3\n.end\n", 1).unwrap_err().to_string();
        assert!(e.contains("its own seed"), "{e}");
    }

    #[test]
    fn corner_lines_name_the_kit_sections() {
        let c = corners_from_str(
            "kit = \"ihp-sg13g2\"\n[[corner]]\nname = \"fast\"\nprocess = \"ff\"\nhbt = \"bcs\"\n\
             res = \"bcs\"\ncap = \"bcs\"\nvdd = 1.8\ntemp = -40\n[[spec]]\nname = \"nf\"\n",
        )
        .unwrap();
        assert_eq!(
            c[0].lib_lines(),
            ".lib cornerHBT.lib hbt_bcs\n.lib cornerMOSlv.lib mos_ff\n.lib cornerMOShv.lib mos_ff\n\
             .lib cornerRES.lib res_bcs\n.lib cornerCAP.lib cap_bcs\n.temp -40\n"
        );
    }

    #[test]
    fn corner_faults_fail_by_name() {
        let base = "[[corner]]\nname = \"odd\"\nvdd = 1.8\ntemp = 27\n";
        let e = corners_from_str(&format!("{base}process = \"xx\"\n")).unwrap_err().to_string();
        assert!(e.contains("process = \"xx\"") && e.contains("mos_tt"), "{e}");
        let e = corners_from_str(&format!("{base}process = \"tt\"\nhbt = \"best\"\n")).unwrap_err().to_string();
        assert!(e.contains("hbt = \"best\"") && e.contains("cornerHBT.lib"), "{e}");
        let e = corners_from_str(&format!("{base}process = \"tt\"\ntmp = 3\n")).unwrap_err().to_string();
        assert!(e.contains("tmp"), "{e}");
        let e = corners_from_str("kit = \"ihp-sg13g2\"\n").unwrap_err().to_string();
        assert!(e.contains("no [[corner]]"), "{e}");
        let twice = format!("{base}process = \"tt\"\n{base}process = \"ff\"\n");
        let e = corners_from_str(&twice).unwrap_err().to_string();
        assert!(e.contains("given twice"), "{e}");
    }
}
