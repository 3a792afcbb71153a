pub mod array;
pub mod bias;
pub mod core;
pub mod current;
pub mod device;
pub mod floorplan;
pub mod geom;
pub mod leaf;
pub mod lef;
pub mod ring;
pub mod route;
pub mod rules;

use crate::design::Design;
use crate::files;
use crate::kit::Kit;
use anyhow::{anyhow, bail, Context, Result};
use array::{Array, Role};
use device::DeviceLeaf;
use gds21::{GdsBoundary, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef, GdsTextElem};
use geom::*;
use leaf::{Leaf, LEAF_CELL};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

pub const TOP_CELL: &str = "npn_array";

#[derive(Debug, Clone)]
pub struct TileOptions {
    pub out_dir: PathBuf, // GDS to OUT/gds, LEF to OUT/lef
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
    pub bias: Option<BiasReport>,
    pub core: Option<CoreReport>,
}

#[derive(Debug, Clone)]
pub struct CoreReport {
    pub gds: PathBuf,
    pub lef: PathBuf,
    pub devices: usize,
    pub cells: usize, // arrays, one-unit HBT cells and lna_bias
    pub width_um: f64,
    pub height_um: f64,
    pub leaf_s: f64,
    pub build_s: f64,
    pub paths: Vec<current::Path>, // the current check
    pub current_table: String,
}

#[derive(Debug, Clone)]
pub struct BiasReport {
    pub gds: PathBuf,
    pub lef: PathBuf,
    pub leaves: usize,
    pub devices: usize,
    pub ties: usize,
    pub width_um: f64,
    pub height_um: f64,
    pub leaf_s: f64,
    pub build_s: f64,
}

pub fn run(design: &Design, opts: &TileOptions) -> Result<TileReport> {
    // Kit, script and output paths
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
    // The current check's record, before the first leaf
    let currents = match design.layout.core {
        Some(_) => Some(current::currents_of(design)?),
        None => None,
    };

    // Claim OUT until this run returns: two runs there left the GDS of one
    // design beside the LEF of the other.
    let _lock = files::claim_run_folder(&opts.out_dir, "tile")?;
    remove_stale_leaf_folders(&opts.out_dir)?;

    // Leaf
    let t0 = Instant::now();
    let (leaf_bytes, leaf) = draw_leaf(
        &kit,
        &opts.leaf_script,
        &[format!("nx={}", design.size.nx)],
        &format!("{LEAF_CELL}.gds"),
        &opts.out_dir,
        Leaf::from_bytes,
    )?;
    let leaf_s = t0.elapsed().as_secs_f64();

    // Array, GDS and LEF text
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

    // Ring check on the written GDS, then the LEF
    let t2 = Instant::now();
    let ring_width = array::um_to_nm(design.layout.guard_ring_width_um);
    if let Err(e) = ring::check_gds(&gds, TOP_CELL, ring_width) {
        return Err(ring_failed(e, &gds, &lef_path));
    }
    let check_s = t2.elapsed().as_secs_f64();
    files::write_whole(&lef_path, lef_text.as_bytes())?;

    // lna_bias, where the record has its floorplan, then lna_core around it
    let (bias, bias_cell) = match &design.layout.bias {
        Some(_) => {
            let (report, cell) = run_bias(design, &kit, opts)?;
            (Some(report), Some(cell))
        }
        None => (None, None),
    };
    let core = match (&design.layout.core, bias_cell) {
        (Some(_), Some(bias_cell)) => {
            let currents = currents.expect("read wherever [layout.core] is");
            Some(run_core(design, &kit, opts, &leaf, &array, &bias_cell, currents)?)
        }
        (Some(_), None) => bail!("[layout.core] places lna_bias, and the record has no [layout.bias] to draw it"),
        (None, _) => None,
    };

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
        bias,
        core,
    })
}

/// The leaves of lna_bias, each drawn by its kit device's script beside the
/// npn leaf script, into klayout folders inside the claimed OUT.
pub fn draw_bias_leaves(design: &Design, kit: &Kit, opts: &TileOptions) -> Result<Vec<bias::Leaf>> {
    let n = design.net.as_ref().ok_or_else(|| anyhow!("lna_bias needs [net]: `sura net` derives it"))?;
    n.check_size(&design.size)?;
    let cell = crate::net::lna_bias(design, n, crate::net::Probes::default())?;
    let rows = floorplan::resolve(design.bias_layout()?, &cell)?;
    let (mut leaves, _) = bias::leaves_of(&cell, &rows)?;
    draw_devices(kit, opts, &mut leaves)?;
    Ok(leaves)
}

/// Kit devices by their leaf scripts, four klayout runs at a time.
fn draw_devices(kit: &Kit, opts: &TileOptions, leaves: &mut [bias::Leaf]) -> Result<()> {
    // Four klayout runs at a time
    let scripts = opts.leaf_script.parent().unwrap_or(Path::new("."));
    let drawn: Vec<Result<DeviceLeaf>> = std::thread::scope(|scope| {
        let chunks: Vec<&[bias::Leaf]> = leaves.chunks(leaves.len().div_ceil(4).max(1)).collect();
        let handles: Vec<_> = chunks
            .into_iter()
            .map(|chunk| {
                scope.spawn(move || {
                    chunk
                        .iter()
                        .map(|l| {
                            let kind = bias::kind_of(&l.name);
                            let script = scripts.join(format!("{kind}.py"));
                            if !script.is_file() {
                                bail!("leaf script {} not found", script.display());
                            }
                            let mut args = vec![format!("cell={}", l.name)];
                            args.extend(l.script_args.iter().cloned());
                            let file = format!("{}.gds", l.name);
                            let (_, leaf) = draw_leaf(kit, &script, &args, &file, &opts.out_dir, |b| {
                                DeviceLeaf::from_bytes(kind, &l.name, b)
                            })?;
                            Ok(leaf)
                        })
                        .collect::<Vec<_>>()
                })
            })
            .collect();
        handles
            .into_iter()
            .flat_map(|h| h.join().unwrap_or_else(|_| vec![Err(anyhow!("a leaf thread panicked"))]))
            .collect()
    });
    for (l, d) in leaves.iter_mut().zip(drawn) {
        l.device = Some(d?);
    }
    Ok(())
}

fn run_bias(design: &Design, kit: &Kit, opts: &TileOptions) -> Result<(BiasReport, bias::BiasCell)> {
    let gds = opts.out_dir.join("gds").join(format!("{}.gds", bias::BIAS_CELL));
    let lef_path = opts.out_dir.join("lef").join(format!("{}.lef", bias::BIAS_CELL));
    for p in [&gds, &lef_path] {
        files::check_creatable(p)?;
    }
    let t0 = Instant::now();
    let leaves = draw_bias_leaves(design, kit, opts)?;
    let leaf_s = t0.elapsed().as_secs_f64();

    // Placement, wiring, GDS and LEF
    let t1 = Instant::now();
    let cell = bias::build(design, leaves)?;
    let mut bytes = vec![];
    bias::gds_library(&cell)?.write(&mut bytes).map_err(|e| anyhow!("cannot write the GDS of lna_bias: {e:?}"))?;
    bias::check_gds(&bytes, &cell)?;
    let lef_text = bias::lef(&cell)?;
    files::write_whole(&gds, &bytes)?;
    files::write_whole(&lef_path, lef_text.as_bytes())?;
    let ties = cell.placed.iter().filter(|p| p.name.contains(':')).count();
    let report = BiasReport {
        gds,
        lef: lef_path,
        leaves: cell.leaves.len(),
        devices: cell.placed.len() - ties,
        ties,
        width_um: cell.bbox.w() as f64 / 1e3,
        height_um: cell.bbox.h() as f64 / 1e3,
        leaf_s,
        build_s: t1.elapsed().as_secs_f64(),
    };
    Ok((report, cell))
}

fn run_core(
    design: &Design,
    kit: &Kit,
    opts: &TileOptions,
    leaf: &Leaf,
    array: &Array,
    bias_cell: &bias::BiasCell,
    currents: &crate::design::Currents,
) -> Result<CoreReport> {
    let gds_dir = opts.out_dir.join("gds");
    let gds = gds_dir.join(format!("{}.gds", core::CORE_CELL));
    let lef_path = opts.out_dir.join("lef").join(format!("{}.lef", core::CORE_CELL));
    for p in [&gds, &lef_path, &opts.out_dir.join("current_check.txt")] {
        files::check_creatable(p)?;
    }
    let n = design.net.as_ref().ok_or_else(|| anyhow!("lna_core needs [net]: `sura net` derives it"))?;
    n.check_size(&design.size)?;
    let cell = crate::net::lna_core(design, n, crate::net::Probes::default())?;

    // Leaves of the kit devices and of every one-unit HBT cell
    let t0 = Instant::now();
    let (mut leaves, _) = core::leaves_of(&cell)?;
    draw_devices(kit, opts, &mut leaves)?;
    let mut macros = vec![core::array_macro(TOP_CELL, LEAF_CELL, leaf, array)?, core::bias_macro(bias_cell)?];
    for nx in core::single_nx(&cell)? {
        let (cell_name, leaf_name) = core::single_names(nx);
        let (_, unit) =
            draw_leaf(kit, &opts.leaf_script, &[format!("nx={nx}")], &format!("{leaf_name}.gds"), &opts.out_dir, Leaf::from_bytes)?;
        let single = core::single_design(design, nx, &unit);
        let one = array::build(&single, &unit).with_context(|| format!("the one-unit cell of Nx = {nx}"))?;
        let m = core::array_macro(&cell_name, &leaf_name, &unit, &one)?;

        // Its guard ring, read back as the array's is
        let mut lib = GdsLibrary::new("sura");
        lib.structs = m.structs.clone();
        let mut bytes = vec![];
        lib.write(&mut bytes).map_err(|e| anyhow!("cannot write the GDS of {cell_name}: {e:?}"))?;
        let path = gds_dir.join(format!("{cell_name}.gds"));
        files::write_whole(&path, &bytes)?;
        ring::check_gds(&path, &cell_name, array::um_to_nm(design.layout.guard_ring_width_um))?;
        macros.push(m);
    }
    let leaf_s = t0.elapsed().as_secs_f64();

    // Placement, wiring, GDS and LEF
    let t1 = Instant::now();
    let core_cell = core::build(design, leaves, macros)?;

    // Current density of every DC path, before anything of lna_core is written
    let mut paths = current::core_paths(&core_cell, currents)?;
    paths.extend(current::bias_paths(bias_cell, currents)?);
    current::judge(&paths)?;
    let current_table = current::table(&paths);
    let mut bytes = vec![];
    core::gds_library(&core_cell)?
        .write(&mut bytes)
        .map_err(|e| anyhow!("cannot write the GDS of lna_core: {e:?}"))?;
    core::check_gds(&bytes, &core_cell)?;
    let lef_text = core::lef(&core_cell)?;
    files::write_whole(&gds, &bytes)?;
    files::write_whole(&lef_path, lef_text.as_bytes())?;
    let table_path = opts.out_dir.join("current_check.txt");
    let header = "# Written by `sura tile lna.toml` (src/tile/current.rs); `make currents` copies it to doc/.\n";
    files::write_whole(&table_path, format!("{header}{current_table}").as_bytes())?;
    Ok(CoreReport {
        gds,
        lef: lef_path,
        devices: core_cell.insts.len(),
        cells: core_cell.macros.len(),
        width_um: core_cell.outline.w() as f64 / 1e3,
        height_um: core_cell.outline.h() as f64 / 1e3,
        leaf_s,
        build_s: t1.elapsed().as_secs_f64(),
        paths,
        current_table,
    })
}

pub fn report(tile: &TileReport) -> String {
    let s = &tile.array.straps;
    let um = |v: i64| v as f64 / 1e3;
    let bias = match &tile.bias {
        Some(b) => format!(
            "lna_bias: {} devices and {} ties from {} leaves, {:.2} x {:.2} um\n\
             wrote {} and {}\n\
             time: leaves {:.2} s, placement and wiring {:.3} s\n",
            b.devices,
            b.ties,
            b.leaves,
            b.width_um,
            b.height_um,
            b.gds.display(),
            b.lef.display(),
            b.leaf_s,
            b.build_s
        ),
        None => "lna_bias: not drawn, the record has no [layout.bias]\n".into(),
    };
    let array = format!(
        "npn_array: {} units, {} dummies, {:.2} x {:.2} um\n\
         emitter stack a unit: Via2 {}, Via3 {}, Via4 {}, TopVia1 {} cuts\n\
         base straps: Metal2 rails {:.2} x {:.2} um, {} Metal3 spines {:.2} x {:.2} um, Metal3 bar {:.2} x {:.2} um\n\
         guard ring closed on Activ, pSD and Metal1 around every HBT, contacts on every side (read back)\n\
         wrote {} and {}\n\
         time: leaf {:.2} s, tiling {:.3} s, ring check {:.3} s\n",
        tile.units,
        tile.dummies,
        tile.width_um,
        tile.height_um,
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
        tile.gds.display(),
        tile.lef.display(),
        tile.leaf_s,
        tile.tiling_s,
        tile.check_s
    );
    let core = match &tile.core {
        Some(c) => format!(
            "lna_core: {} instances, {} of them whole cells, {:.2} x {:.2} um ({:.0} um^2)\n\
             wrote {} and {}\n\
             time: leaves {:.2} s, placement, wiring and checks {:.3} s\n{}",
            c.devices,
            c.cells,
            c.width_um,
            c.height_um,
            c.width_um * c.height_um,
            c.gds.display(),
            c.lef.display(),
            c.leaf_s,
            c.build_s,
            c.current_table
        ),
        None => "lna_core: not drawn, the record has no [layout.core]\n".into(),
    };
    format!("{array}{bias}{core}")
}

// The GDS is kept for inspection at the failing spot. An earlier run's LEF
// is removed to avoid leaving an abstract beside a GDS it no longer matches.
fn ring_failed(error: anyhow::Error, gds: &Path, lef: &Path) -> anyhow::Error {
    let stale = match std::fs::remove_file(lef) {
        Ok(()) => format!(", and the LEF of an earlier run, {}, was removed", lef.display()),
        Err(err) if err.kind() == std::io::ErrorKind::NotFound => String::new(),
        Err(err) => format!(", and the LEF of an earlier run, {}, could not be removed: {err}", lef.display()),
    };
    anyhow!(
        "{error:#}\n{} failed the guard ring check: it is kept for inspection, no LEF was written{stale}",
        gds.display()
    )
}

const LEAF_FOLDER: &str = ".leaf-"; // klayout's folders in OUT

// Call only with OUT claimed, so that no other tile run is using these folders.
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

// klayout draws in a folder of its own inside the claimed OUT (OUT/.leaf-XXXX),
// so a killed run leaves it where the next run removes it. The folder is also
// klayout's TMPDIR: the kit's PCell library writes preprocessed modules under a
// fixed name in the temp folder, and two klayout runs sharing it race and lose
// SG13_dev.
fn draw_leaf<T>(
    kit: &Kit,
    script: &Path,
    args: &[String],
    file: &str,
    out_dir: &Path,
    read: impl Fn(Vec<u8>) -> Result<T>,
) -> Result<(Vec<u8>, T)> {
    // Made absolute because klayout gets it as TMPDIR.
    let base = std::path::absolute(out_dir).with_context(|| format!("cannot resolve {}", out_dir.display()))?;
    let tmp = tempfile::Builder::new()
        .prefix(LEAF_FOLDER)
        .tempdir_in(&base)
        .with_context(|| format!("cannot make a folder for klayout in {}", out_dir.display()))?;
    let out = tmp.path().join(file);

    // klayout run
    let mut cmd = Command::new("klayout");
    cmd.arg("-zz");
    for a in args {
        cmd.arg("-rd").arg(a);
    }
    cmd.arg("-rd")
        .arg(format!("out={}", out.display()))
        .arg("-r")
        .arg(script)
        .env("KLAYOUT_PATH", kit.klayout_path())
        .env("TMPDIR", tmp.path())
        .stdin(Stdio::null());
    kit.env(&mut cmd);
    files::dies_with_parent(&mut cmd);
    let res = cmd.output().map_err(|e| anyhow!("cannot run klayout for the leaf {file}: {e}"))?;
    if !res.status.success() {
        bail!(
            "leaf script {} failed ({}): {}",
            script.display(),
            res.status,
            String::from_utf8_lossy(&res.stderr).trim()
        );
    }
    if !out.is_file() {
        bail!("leaf script {} wrote no {file}", script.display());
    }

    // Read back, kept until the next run if garbled
    let bytes = std::fs::read(&out).with_context(|| format!("cannot read the leaf {}", out.display()))?;
    match read(bytes.clone()) {
        Ok(leaf) => Ok((bytes, leaf)),
        Err(e) => {
            let kept = tmp.keep().join(file);
            Err(e.context(format!(
                "leaf script {} wrote {}, kept until the next sura tile into {}",
                script.display(),
                kept.display(),
                out_dir.display()
            )))
        }
    }
}

/// A pin's name on the label layer of its metal, at the middle of `rect`.
pub(crate) fn pin_label(name: &str, metal: Layer, rect: &Rect) -> GdsElement {
    let (x, y) = rect.centre();
    let l = label_of(metal);
    GdsElement::GdsTextElem(GdsTextElem {
        string: name.into(),
        layer: l.0,
        texttype: l.1,
        xy: GdsPoint::new(x as i32, y as i32),
        ..Default::default()
    })
}

pub(crate) fn boundary(layer: Layer, rect: &Rect) -> GdsElement {
    let pts = [(rect.x0, rect.y0), (rect.x1, rect.y0), (rect.x1, rect.y1), (rect.x0, rect.y1), (rect.x0, rect.y0)];
    GdsElement::GdsBoundary(GdsBoundary {
        layer: layer.0,
        datatype: layer.1,
        xy: pts.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect(),
        ..Default::default()
    })
}

fn gds_library(leaf: &Leaf, array: &Array) -> GdsLibrary {
    let mut top = GdsStruct::new(TOP_CELL);

    // Units and dummies
    for p in &array.placements {
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: LEAF_CELL.into(),
            xy: GdsPoint::new(p.x as i32, p.y as i32),
            ..Default::default()
        }));
    }

    // Straps and ring
    for (l, r) in &array.shapes {
        top.elems.push(boundary(*l, r));
    }

    // Pins and labels
    for pin in &array.pins {
        for r in &pin.rects {
            top.elems.push(boundary(pin_of(pin.metal), r));
        }
        top.elems.push(pin_label(pin.name, pin.metal, &pin.rects[0]));
    }

    let mut lib = GdsLibrary::new("sura");
    lib.structs.push(leaf.cell.clone());
    lib.structs.push(top);
    lib
}
