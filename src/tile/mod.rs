//! `sura tile`: the leaf from the kit's PCell, the array in Rust, GDS and LEF.

pub mod array;
pub mod geom;
pub mod leaf;
pub mod lef;
pub mod ring;

use crate::design::Design;
use crate::files;
use crate::kit::Kit;
use anyhow::{anyhow, bail, Context, Result};
use array::{Array, Role};
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem};
use geom::*;
use leaf::{Leaf, LEAF_CELL};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

pub const TOP_CELL: &str = "npn_array";

#[derive(Debug, Clone)]
pub struct TileOptions {
    /// build/ by default: GDS goes to OUT/gds, LEF to OUT/lef.
    pub out_dir: PathBuf,
    pub leaf_script: PathBuf,
}

impl Default for TileOptions {
    fn default() -> Self {
        TileOptions { out_dir: PathBuf::from("build"), leaf_script: PathBuf::from("kit/ihp-sg13g2/npn_unit.py") }
    }
}

#[derive(Debug, Clone)]
pub struct TileReport {
    pub gds: PathBuf,
    pub lef: PathBuf,
    pub leaf_s: f64,
    pub tiling_s: f64,
    pub check_s: f64,
    pub units: usize,
    pub dummies: usize,
    pub width_um: f64,
    pub height_um: f64,
    pub array: Array,
}

pub fn run(design: &Design, opts: &TileOptions) -> Result<TileReport> {
    let kit = Kit::open(&design.kit)?;
    if !opts.leaf_script.is_file() {
        bail!("leaf script {} not found", opts.leaf_script.display());
    }
    let gds_dir = opts.out_dir.join("gds");
    let lef_dir = opts.out_dir.join("lef");
    let leaf_gds = gds_dir.join(format!("{LEAF_CELL}.gds"));
    let gds = gds_dir.join(format!("{TOP_CELL}.gds"));
    let lef_path = lef_dir.join(format!("{TOP_CELL}.lef"));
    for p in [&leaf_gds, &gds, &lef_path] {
        files::check_creatable(p)?;
    }
    // One tile run at a time in OUT, until this one returns: two runs there
    // left a GDS of one design beside the LEF of the other.
    let _lock = files::claim_run_folder(&opts.out_dir, "tile")?;
    remove_stale_leaf_folders(&opts.out_dir)?;

    let t0 = Instant::now();
    let (leaf_bytes, leaf) = draw_leaf(&kit, &opts.leaf_script, design.size.nx, &opts.out_dir)?;
    let leaf_s = t0.elapsed().as_secs_f64();

    let t1 = Instant::now();
    let array = array::build(design, &leaf)?;
    let mut gds_bytes = vec![];
    gds_library(&leaf, &array)
        .write(&mut gds_bytes)
        .map_err(|e| anyhow!("cannot write the GDS of {TOP_CELL}: {e:?}"))?;
    let lef_text = lef::write(&leaf, &array)?;
    files::make_folder(&gds_dir)?;
    files::make_folder(&lef_dir)?;
    files::write_whole(&leaf_gds, &leaf_bytes)?;
    files::write_whole(&gds, &gds_bytes)?;
    let tiling_s = t1.elapsed().as_secs_f64();

    // Guard ring, read back from disk
    let t2 = Instant::now();
    let ring_width = array::um_to_nm(design.layout.guard_ring_width_um);
    if let Err(e) = ring::check_gds(&gds, TOP_CELL, ring_width) {
        return Err(ring_failed(e, &gds, &lef_path));
    }
    let check_s = t2.elapsed().as_secs_f64();
    files::write_whole(&lef_path, lef_text.as_bytes())?;

    Ok(TileReport {
        gds,
        lef: lef_path,
        leaf_s,
        tiling_s,
        check_s,
        units: array.placements.iter().filter(|p| p.role == Role::Unit).count(),
        dummies: array.placements.iter().filter(|p| p.role == Role::Dummy).count(),
        width_um: array.bbox.w() as f64 / 1e3,
        height_um: array.bbox.h() as f64 / 1e3,
        array,
    })
}

/// The GDS stays where it was written, so the designer can open it at the
/// failing spot. The LEF of an earlier run is removed to avoid leaving an
/// abstract beside a GDS that it no longer matches.
/// What `sura tile` prints: sizes, straps, the ring check, the files and times.
pub fn report(r: &TileReport) -> String {
    let s = &r.array.straps;
    let um = |v: i64| v as f64 / 1e3;
    format!(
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
    )
}

fn ring_failed(e: anyhow::Error, gds: &Path, lef: &Path) -> anyhow::Error {
    let stale = match std::fs::remove_file(lef) {
        Ok(()) => format!(", and the LEF of an earlier run, {}, was removed", lef.display()),
        Err(err) if err.kind() == std::io::ErrorKind::NotFound => String::new(),
        Err(err) => format!(", and the LEF of an earlier run, {}, could not be removed: {err}", lef.display()),
    };
    anyhow!(
        "{e:#}\n{} failed the guard ring check: it is kept for inspection, no LEF was written{stale}",
        gds.display()
    )
}

/// Prefix of the folders in OUT where klayout draws the leaf.
const LEAF_FOLDER: &str = ".leaf-";

/// The leaf folders that a killed run left in `out_dir`. Only with the run
/// folder claimed: then no other tile run can be using them.
fn remove_stale_leaf_folders(out_dir: &Path) -> Result<()> {
    let entries = std::fs::read_dir(out_dir).with_context(|| format!("cannot read folder {}", out_dir.display()))?;
    for e in entries {
        let e = e.with_context(|| format!("cannot read folder {}", out_dir.display()))?;
        let stale = e.file_name().to_string_lossy().starts_with(LEAF_FOLDER) && e.file_type().is_ok_and(|t| t.is_dir());
        if stale {
            let p = e.path();
            std::fs::remove_dir_all(&p)
                .with_context(|| format!("cannot remove {}, left by an earlier sura tile", p.display()))?;
        }
    }
    Ok(())
}

/// The leaf, drawn by klayout in a folder of its own inside the claimed
/// `out_dir` (OUT/.leaf-XXXX), so that a killed run leaves it where the next
/// run removes it. The kit's PCell library writes preprocessed modules under a
/// fixed name in the temp folder, and two klayout runs sharing it race and
/// lose SG13_dev, so the run's TMPDIR is that folder too. A leaf that does not
/// read stays there for inspection until the next run.
fn draw_leaf(kit: &Kit, script: &Path, nx: u32, out_dir: &Path) -> Result<(Vec<u8>, Leaf)> {
    // Absolute: klayout takes it as TMPDIR.
    let base = std::path::absolute(out_dir).with_context(|| format!("cannot resolve {}", out_dir.display()))?;
    let tmp = tempfile::Builder::new()
        .prefix(LEAF_FOLDER)
        .tempdir_in(&base)
        .with_context(|| format!("cannot make a folder for klayout in {}", out_dir.display()))?;
    let out = tmp.path().join(format!("{LEAF_CELL}.gds"));
    let mut cmd = Command::new("klayout");
    cmd.arg("-zz")
        .arg("-rd")
        .arg(format!("nx={nx}"))
        .arg("-rd")
        .arg(format!("out={}", out.display()))
        .arg("-r")
        .arg(script)
        .env("KLAYOUT_PATH", kit.klayout_path())
        .env("TMPDIR", tmp.path())
        .stdin(Stdio::null());
    kit.env(&mut cmd);
    files::dies_with_parent(&mut cmd);
    let res = cmd.output().map_err(|e| anyhow!("cannot run klayout for the leaf: {e}"))?;
    if !res.status.success() {
        bail!(
            "leaf script {} failed ({}): {}",
            script.display(),
            res.status,
            String::from_utf8_lossy(&res.stderr).trim()
        );
    }
    if !out.is_file() {
        bail!("leaf script {} wrote no {LEAF_CELL}.gds", script.display());
    }
    let bytes = std::fs::read(&out).with_context(|| format!("cannot read the leaf {}", out.display()))?;
    match Leaf::from_bytes(bytes.clone()) {
        Ok(leaf) => Ok((bytes, leaf)),
        Err(e) => {
            let kept = tmp.keep().join(format!("{LEAF_CELL}.gds"));
            Err(e.context(format!(
                "leaf script {} wrote {}, kept until the next sura tile into {}",
                script.display(),
                kept.display(),
                out_dir.display()
            )))
        }
    }
}

fn boundary(l: Layer, r: &Rect) -> GdsElement {
    let pts = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer: l.0,
        datatype: l.1,
        xy: pts.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect(),
        ..Default::default()
    })
}

fn gds_library(leaf: &Leaf, array: &Array) -> GdsLibrary {
    let mut top = GdsStruct::new(TOP_CELL);
    for p in &array.placements {
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: LEAF_CELL.into(),
            xy: GdsPoint::new(p.x as i32, p.y as i32),
            ..Default::default()
        }));
    }
    for (l, r) in &array.shapes {
        top.elems.push(boundary(*l, r));
    }
    for pin in &array.pins {
        for r in &pin.rects {
            top.elems.push(boundary(pin_of(pin.metal), r));
        }
        let (x, y) = pin.rects[0].centre();
        let l = label_of(pin.metal);
        top.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.into(),
            layer: l.0,
            texttype: l.1,
            xy: GdsPoint::new(x as i32, y as i32),
            ..Default::default()
        }));
    }
    let mut lib = GdsLibrary::new("sura");
    lib.structs.push(leaf.cell.clone());
    lib.structs.push(top);
    lib
}
