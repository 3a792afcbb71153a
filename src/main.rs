use clap::{Parser, Subcommand};
use std::io::Write;
use std::path::PathBuf;
use std::process::ExitCode;
use sura::design::Design;
use sura::files::{self, say};
use sura::net::{self, DeckOptions, NetOptions};
use sura::size::{self, SizeOptions};
use sura::spice;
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
        /// Run folders, one per ngspice run.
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
        /// Sweeps of one unit, one per Nx (1, 2, 5 and 10 at least).
        #[arg(long = "sweep", default_values = ["sweeps/sweep_nx1.toml", "sweeps/sweep_nx2.toml", "sweeps/sweep_nx5.toml", "sweep.toml"])]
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
        /// sweep point); m is then the one whose Ropt lies nearest rsopt.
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
    /// One bench at one corner as a deck that ngspice runs on its own, or its figures.
    Deck {
        /// dc, dac, sp or stab.
        bench: String,
        #[arg(long, default_value = "lna.toml")]
        design: PathBuf,
        #[arg(long, default_value = "typ")]
        corner: String,
        /// Trim code in place of the nominal one (not for dac).
        #[arg(long)]
        code: Option<u32>,
        /// The specification, for the corners.
        #[arg(long, default_value = "signoff/lna.limits.toml")]
        limits: PathBuf,
        /// Run the deck in this folder and print its `name = value` figures.
        #[arg(long)]
        run_dir: Option<PathBuf>,
    },
    /// Runs a deck in ngspice in its own folder and prints its `name = value` figures;
    /// fails on any ngspice error line or exit status.
    Spice {
        deck: PathBuf,
        #[arg(long)]
        run_dir: PathBuf,
        #[arg(long, default_value = "ihp-sg13g2")]
        kit: String,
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

// A stderr that is closed or full loses the line but not the exit code, where
// eprintln! would panic and exit 101.
fn tell(line: std::fmt::Arguments) {
    let _ = writeln!(std::io::stderr().lock(), "{line}");
}

fn not_built(name: &str) -> ExitCode {
    tell(format_args!("sura {name}: not built yet (signoff/pending keeps its row)"));
    ExitCode::from(2)
}

fn tile(design: PathBuf, out_dir: PathBuf, leaf_script: PathBuf) -> anyhow::Result<()> {
    let d = Design::load(&design)?;
    say(&tile::report(&tile::run(&d, &TileOptions { out_dir, leaf_script })?))
}

fn net(options: NetOptions) -> anyhow::Result<()> {
    let written = net::run(&options)?;
    let c = &written.currents;
    say(&format!(
        "measured [currents] at corner {}, code {} ({:.3} mA of {} mA) and wrote them into {}\n",
        c.corner,
        c.code,
        c.supply_ma,
        c.supply_limit_ma,
        options.design.display()
    ))?;
    if written.derived {
        say(&format!("derived [net] and wrote it into {}\n", options.design.display()))?;
    }
    for f in &written.files {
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
                workers: files::workers_or_cores(workers),
                progress: true,
            };
            ("sweep", sweep::command(&o, &out))
        }
        Cmd::Size { rsopt, out, sweeps, limits, run_dir, workers, no_study, jc } => {
            ("size", size::command(&SizeOptions { rsopt, out, sweeps, limits, run_dir, workers, no_study, jc }))
        }
        Cmd::Net { design, limits, root, run_dir } => ("net", net(NetOptions { design, root, limits, run_dir })),
        Cmd::Deck { bench, design, corner, code, limits, run_dir } => {
            let o = DeckOptions { design, bench, corner, code, limits, run_dir };
            ("deck", net::deck_command(&o).and_then(|text| say(&text)))
        }
        Cmd::Spice { deck, run_dir, kit } => {
            ("spice", spice::command(&deck, &run_dir, &kit).and_then(|text| say(&text)))
        }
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
