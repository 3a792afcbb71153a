use clap::{Parser, Subcommand};
use std::io::{ErrorKind, Write};
use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::sync::atomic::{AtomicBool, Ordering};
use sura::design::Design;
use sura::files;
use sura::net;
use sura::size;
use sura::sweep::{self, SweepOptions};
use sura::tile::{self, TileOptions};

/// SURA: sizing tool and transistor-array tiler for SiGe HBT LNAs on IHP SG13G2.
#[derive(Parser)]
#[command(name = "sura", version)]
struct Cli {
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Noise parameters over collector current density; the bias of least noise measure.
    #[command(allow_negative_numbers = true)]
    Sweep {
        #[arg(long, default_value = "ihp-sg13g2")]
        kit: String,
        #[arg(long, default_value = "npn13G2")]
        device: String,
        #[arg(long, default_value_t = 1.4e9)]
        freq: f64,
        #[arg(long, default_value_t = 0.5)]
        vcb: f64,
        /// Emitter stripes of the unit.
        #[arg(long, default_value_t = 10)]
        nx: u32,
        /// Corner of the specification to sweep at.
        #[arg(long, default_value = "typ")]
        corner: String,
        /// Temperature in C, in place of the corner's.
        #[arg(long)]
        temp: Option<f64>,
        /// Points of the log grid of collector current density.
        #[arg(long, default_value_t = 25)]
        points: usize,
        #[arg(long, default_value_t = 0.02)]
        jc_min: f64,
        #[arg(long, default_value_t = 2.0)]
        jc_max: f64,
        /// The specification, for the corners.
        #[arg(long, default_value = "signoff/lna.limits.toml")]
        limits: PathBuf,
        /// Run folders, one a ngspice run.
        #[arg(long, default_value = "build/sweep")]
        run_dir: PathBuf,
        /// ngspice runs at once (default: the machine's cores).
        #[arg(long)]
        workers: Option<usize>,
        #[arg(long, default_value = "sweep.toml")]
        out: PathBuf,
    },
    /// Emitter stripes Nx and unit count m from sweep.toml.
    #[command(allow_negative_numbers = true)]
    Size {
        /// Source resistance to match Ropt to, ohm.
        #[arg(long)]
        rsopt: f64,
        /// The design record; only its [size] is written.
        #[arg(long, default_value = "lna.toml")]
        out: PathBuf,
        /// Sweeps of one unit, one a Nx (1, 2, 5 and 10 at least).
        #[arg(long = "sweep", default_values = ["sweep_nx1.toml", "sweep_nx2.toml", "sweep_nx5.toml", "sweep.toml"])]
        sweeps: Vec<PathBuf>,
        /// The specification, for the idd limit and the corners.
        #[arg(long, default_value = "signoff/lna.limits.toml")]
        limits: PathBuf,
        /// Run folders of the parallel-units study.
        #[arg(long, default_value = "build/size")]
        run_dir: PathBuf,
        #[arg(long)]
        workers: Option<usize>,
        /// Leave out the parallel-units study (its ngspice runs).
        #[arg(long)]
        no_study: bool,
        /// Collector current density set by the designer, mA/um^2 (the nearest
        /// sweep point); m is then the one of least M there.
        #[arg(long)]
        jc: Option<f64>,
    },
    /// The LNA core schematic and its simulation deck.
    Net {
        design: PathBuf,
        /// The specification, for the typical corner of the unit's operating point.
        #[arg(long, default_value = "signoff/lna.limits.toml")]
        limits: PathBuf,
        /// Project root: cells/, benches/ and build/net/ are written under it.
        #[arg(long, default_value = ".")]
        root: PathBuf,
        /// Run folders of the unit's operating point.
        #[arg(long, default_value = "build/net/runs")]
        run_dir: PathBuf,
    },
    /// The npn13G2 leaf from the kit's PCell, the tiled array, its GDS and LEF.
    Tile {
        design: PathBuf,
        /// Build folder: GDS to OUT/gds, LEF to OUT/lef.
        #[arg(long, default_value = "build")]
        out: PathBuf,
        /// The leaf script (KLayout Python).
        #[arg(long, default_value = "kit/ihp-sg13g2/npn_unit.py")]
        leaf_script: PathBuf,
    },
    /// Trim code of least noise measure at each corner.
    Trim {
        design: PathBuf,
        #[arg(long, default_value_t = 4)]
        bits: u32,
    },
    /// The benches at corners against the specification.
    Check {
        design: PathBuf,
        #[arg(long, default_value = "typ,fast,slow")]
        corners: String,
    },
}

/// Prints a line to stderr. A stderr that is closed or full loses the line but
/// not the exit code (eprintln! would panic and exit 101).
fn tell(line: std::fmt::Arguments) {
    let _ = writeln!(std::io::stderr().lock(), "{line}");
}

fn not_built(name: &str) -> ExitCode {
    tell(format_args!("sura {name}: not built yet (signoff/pending keeps its row)"));
    ExitCode::from(2)
}

/// Prints to stdout. A reader that has gone away (`sura size | head -1`) ends
/// the printing, not the run; any other write error fails it.
fn say(text: &str) -> anyhow::Result<()> {
    static GONE: AtomicBool = AtomicBool::new(false);
    if GONE.load(Ordering::Relaxed) {
        return Ok(());
    }
    let mut out = std::io::stdout().lock();
    match out.write_all(text.as_bytes()).and_then(|_| out.flush()) {
        Ok(()) => Ok(()),
        Err(e) if e.kind() == ErrorKind::BrokenPipe => {
            GONE.store(true, Ordering::Relaxed);
            Ok(())
        }
        Err(e) => Err(anyhow::anyhow!("cannot write to stdout: {e}")),
    }
}

fn workers_or_cores(workers: Option<usize>) -> usize {
    workers.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()))
}

fn tile(design: PathBuf, out: PathBuf, leaf_script: PathBuf) -> anyhow::Result<()> {
    let d = Design::load(&design)?;
    let r = tile::run(&d, &TileOptions { out_dir: out, leaf_script })?;
    let s = &r.array.straps;
    let um = |v: i64| v as f64 / 1e3;
    say(&format!(
        "npn_array: {} units, {} dummies, {:.2} x {:.2} um\n\
         emitter stack a unit: Via2 {}, Via3 {}, Via4 {}, TopVia1 {} cuts\n\
         base straps: Metal2 rails {:.2} x {:.2} um, {} Metal3 spines {:.2} x {:.2} um, Metal3 bar {:.2} x {:.2} um\n\
         guard ring closed on Activ, pSD and Metal1 around every HBT, contacts on every side (read back)\n\
         wrote {} and {}\n\
         time: leaf {:.2} s, tiling {:.3} s, ring check {:.3} s\n",
        r.units,
        r.dummies,
        r.width_um,
        r.height_um,
        s.emitter_cuts_per_unit[0],
        s.emitter_cuts_per_unit[1],
        s.emitter_cuts_per_unit[2],
        s.emitter_cuts_per_unit[3],
        um(s.base_rail.0),
        um(s.base_rail.1),
        s.spines,
        um(s.base_spine.0),
        um(s.base_spine.1),
        um(s.base_bar.0),
        um(s.base_bar.1),
        r.gds.display(),
        r.lef.display(),
        r.leaf_s,
        r.tiling_s,
        r.check_s
    ))
}

fn sweep(o: &SweepOptions, out: &Path) -> anyhow::Result<()> {
    let t = std::time::Instant::now();
    sweep::check_out(out)?;
    let r = sweep::run(o)?;
    sweep::write(out, &r.file)?;
    say(&sweep::table(&r.file))?;
    say(&format!("wrote {}\ntime: {:.1} s with {} workers\n", out.display(), t.elapsed().as_secs_f64(), o.workers))
}

struct SizeArgs {
    rsopt: f64,
    out: PathBuf,
    sweeps: Vec<PathBuf>,
    limits: PathBuf,
    run_dir: PathBuf,
    workers: Option<usize>,
    no_study: bool,
    jc: Option<f64>,
}

fn size(a: SizeArgs) -> anyhow::Result<()> {
    // Before the record is read or the report printed, not at the study.
    if a.workers == Some(0) {
        anyhow::bail!("workers = 0: at least one ngspice run at a time");
    }
    Design::load(&a.out)?;
    files::check_writable(&a.out)?;
    let sw = size::load_sweeps(&a.sweeps)?;
    let idd = size::idd_limit_ma(&a.limits)?;
    let s = size::size_at(&sw, a.rsopt, idd, a.jc)?;
    say(&size::report(&s))?;
    if !a.no_study {
        let chosen = sw.iter().find(|f| f.nx == s.nx).expect("size picks the Nx of one of its sweeps");
        let base = size::study_options(chosen, &s, &a.limits, &a.run_dir, workers_or_cores(a.workers));
        let st = size::run_study(&base, s.nx, s.jc_ma_um2, &[1, 2, 4, 8, 16], &[1, 2, 5, 10])?;
        let sp = size::spreads(&st)?;
        say(&size::study_report(&st, &sp))?;
        size::check_spreads(&sp)?;
    }
    size::write_size(&a.out, &s)?;
    say(&format!("wrote [size] of {}\n", a.out.display()))
}

fn net(design: PathBuf, limits: PathBuf, root: PathBuf, run_dir: PathBuf) -> anyhow::Result<()> {
    let w = net::run(&net::NetOptions { design: design.clone(), root, limits, run_dir })?;
    if w.derived {
        say(&format!("derived [net] and wrote it into {}\n", design.display()))?;
    }
    for f in &w.files {
        say(&format!("wrote {}\n", f.display()))?;
    }
    Ok(())
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    let (name, res) = match cli.cmd {
        Cmd::Tile { design, out, leaf_script } => ("tile", tile(design, out, leaf_script)),
        Cmd::Sweep {
            kit,
            device,
            freq,
            vcb,
            nx,
            corner,
            temp,
            points,
            jc_min,
            jc_max,
            limits,
            run_dir,
            workers,
            out,
        } => {
            let o = SweepOptions {
                kit,
                device,
                nx,
                units: 1,
                freq_hz: freq,
                vcb_v: vcb,
                corner,
                temp_c: temp,
                points,
                jc_min_ma_um2: jc_min,
                jc_max_ma_um2: jc_max,
                limits,
                run_dir,
                workers: workers_or_cores(workers),
                progress: true,
            };
            ("sweep", sweep(&o, &out))
        }
        Cmd::Size { rsopt, out, sweeps, limits, run_dir, workers, no_study, jc } => {
            ("size", size(SizeArgs { rsopt, out, sweeps, limits, run_dir, workers, no_study, jc }))
        }
        Cmd::Net { design, limits, root, run_dir } => ("net", net(design, limits, root, run_dir)),
        Cmd::Trim { .. } => return not_built("trim"),
        Cmd::Check { .. } => return not_built("check"),
    };
    match res {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            tell(format_args!("sura {name}: {e:#}"));
            ExitCode::FAILURE
        }
    }
}
