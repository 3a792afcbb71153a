use clap::{Parser, Subcommand};
use std::path::PathBuf;
use std::process::ExitCode;
use sura::design::Design;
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

fn not_built(name: &str) -> ExitCode {
    eprintln!("sura {name}: not built yet (signoff/pending keeps its row)");
    ExitCode::from(2)
}

fn main() -> ExitCode {
    let cli = Cli::parse();
    match cli.cmd {
        Cmd::Tile { design, out, leaf_script } => {
            let res = Design::load(&design).and_then(|d| tile::run(&d, &TileOptions { out_dir: out, leaf_script }));
            match res {
                Ok(r) => {
                    println!(
                        "npn_array: {} units, {} dummies, {:.2} x {:.2} um",
                        r.units, r.dummies, r.width_um, r.height_um
                    );
                    let s = &r.array.straps;
                    let um = |v: i64| v as f64 / 1e3;
                    println!(
                        "emitter stack a unit: Via2 {}, Via3 {}, Via4 {}, TopVia1 {} cuts",
                        s.emitter_cuts_per_unit[0], s.emitter_cuts_per_unit[1], s.emitter_cuts_per_unit[2], s.emitter_cuts_per_unit[3]
                    );
                    println!(
                        "base straps: Metal2 rails {:.2} x {:.2} um, {} Metal3 spines {:.2} x {:.2} um, Metal3 bar {:.2} x {:.2} um",
                        um(s.base_rail.0), um(s.base_rail.1), s.spines, um(s.base_spine.0), um(s.base_spine.1),
                        um(s.base_bar.0), um(s.base_bar.1)
                    );
                    println!("wrote {} and {}", r.gds.display(), r.lef.display());
                    println!("time: leaf {:.2} s, tiling {:.3} s", r.leaf_s, r.tiling_s);
                    ExitCode::SUCCESS
                }
                Err(e) => {
                    eprintln!("sura tile: {e:#}");
                    ExitCode::FAILURE
                }
            }
        }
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
                workers: workers.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get())),
                progress: true,
            };
            let t = std::time::Instant::now();
            match sweep::run(&o).and_then(|r| sweep::write(&out, &r.file).map(|_| r)) {
                Ok(r) => {
                    print!("{}", sweep::table(&r.file));
                    println!("wrote {}", out.display());
                    println!("time: {:.1} s with {} workers", t.elapsed().as_secs_f64(), o.workers);
                    ExitCode::SUCCESS
                }
                Err(e) => {
                    eprintln!("sura sweep: {e:#}");
                    ExitCode::FAILURE
                }
            }
        }
        Cmd::Size { rsopt, out, sweeps, limits, run_dir, workers, no_study, jc } => {
            let res = (|| -> anyhow::Result<()> {
                let sw = size::load_sweeps(&sweeps)?;
                let idd = size::idd_limit_ma(&limits)?;
                let s = size::size_at(&sw, rsopt, idd, jc)?;
                print!("{}", size::report(&s));
                if !no_study {
                    let chosen = sw.iter().find(|f| f.nx == s.nx).unwrap();
                    let w = workers.unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()));
                    let base = size::study_options(chosen, &s, &limits, &run_dir, w);
                    let st = size::run_study(&base, s.nx, s.jc_ma_um2, &[1, 2, 4, 8, 16], &[1, 2, 5, 10])?;
                    let sp = size::spreads(&st)?;
                    print!("{}", size::study_report(&st, &sp));
                    size::check_spreads(&sp)?;
                }
                size::write_size(&out, &s)?;
                println!("wrote [size] of {}", out.display());
                Ok(())
            })();
            match res {
                Ok(()) => ExitCode::SUCCESS,
                Err(e) => {
                    eprintln!("sura size: {e:#}");
                    ExitCode::FAILURE
                }
            }
        }
        Cmd::Net { design, limits, root, run_dir } => {
            match net::run(&net::NetOptions { design: design.clone(), root, limits, run_dir }) {
                Ok(w) => {
                    if w.derived {
                        println!("derived [net] and wrote it into {}", design.display());
                    }
                    for f in &w.files {
                        println!("wrote {}", f.display());
                    }
                    ExitCode::SUCCESS
                }
                Err(e) => {
                    eprintln!("sura net: {e:#}");
                    ExitCode::FAILURE
                }
            }
        }
        Cmd::Trim { .. } => not_built("trim"),
        Cmd::Check { .. } => not_built("check"),
    }
}
