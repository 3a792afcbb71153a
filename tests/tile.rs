//! `sura tile` end to end: the GDS and LEF read back, every unit wired to its
//! straps, the guard ring closed, sizes at the edges, and failures that leave
//! nothing behind. Each test tiles into its own temporary folder.

use gds21::{GdsElement, GdsLibrary};
use std::path::{Path, PathBuf};
use std::process::Command;
use sura::design::Design;
use sura::tile::geom::*;
use sura::tile::{self, TileOptions};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

fn record(nx: u32, m: u32, rows: u32, pitch_x: f64) -> String {
    format!(
        r#"kit = "ihp-sg13g2"
device = "npn13G2"
[size]
nx = {nx}
m = {m}
[layout]
rows = {rows}
pitch_x_um = {pitch_x}
pitch_y_um = 6.21
dummies_per_row_end = 1
guard_ring_width_um = 1.0
"#
    )
}

fn opts(out: &Path) -> TileOptions {
    TileOptions { out_dir: out.to_path_buf(), leaf_script: PathBuf::from(ROOT).join("kit/ihp-sg13g2/npn_unit.py") }
}

fn tile_into(out: &Path, text: &str) -> tile::TileReport {
    let d = Design::parse(text).unwrap();
    tile::run(&d, &opts(out)).unwrap()
}

/// Shapes of the top cell with every npn_unit instance flattened in.
struct Flat {
    shapes: Vec<(Layer, Rect)>,
    units: Vec<(i64, i64)>,
    labels: Vec<(Layer, String, i64, i64)>,
}

fn rect_of(xy: &[gds21::GdsPoint]) -> Rect {
    let xs: Vec<i64> = xy.iter().map(|p| p.x as i64).collect();
    let ys: Vec<i64> = xy.iter().map(|p| p.y as i64).collect();
    Rect::new(*xs.iter().min().unwrap(), *ys.iter().min().unwrap(), *xs.iter().max().unwrap(), *ys.iter().max().unwrap())
}

fn flatten(gds: &Path) -> Flat {
    let lib = GdsLibrary::load(gds).unwrap();
    let top = lib.structs.iter().find(|s| s.name == "npn_array").expect("top cell npn_array");
    let leaf = lib.structs.iter().find(|s| s.name == "npn_unit").expect("leaf cell npn_unit");
    // Leaf shapes that are plain rectangles (metal, vias); polygons kept as boxes
    // only where they are rectangles with five points.
    let leaf_rects: Vec<(Layer, Rect)> = leaf
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsBoundary(b) if b.xy.len() == 5 => Some((Layer(b.layer, b.datatype), rect_of(&b.xy))),
            _ => None,
        })
        .collect();
    let mut f = Flat { shapes: vec![], units: vec![], labels: vec![] };
    for e in &top.elems {
        match e {
            GdsElement::GdsStructRef(r) => {
                assert_eq!(r.name, "npn_unit");
                assert!(r.strans.is_none(), "units are placed unturned");
                let (x, y) = (r.xy.x as i64, r.xy.y as i64);
                f.units.push((x, y));
                f.shapes.extend(leaf_rects.iter().map(|(l, s)| (*l, s.shift(x, y))));
            }
            GdsElement::GdsBoundary(b) => f.shapes.push((Layer(b.layer, b.datatype), rect_of(&b.xy))),
            GdsElement::GdsTextElem(t) => {
                f.labels.push((Layer(t.layer, t.texttype), t.string.clone(), t.xy.x as i64, t.xy.y as i64))
            }
            _ => {}
        }
    }
    f
}

/// Nets of the conducting layers: same-layer shapes that touch, and a cut joined
/// to the metals below and above it that overlap it.
fn nets(f: &Flat) -> (Vec<(Layer, Rect)>, Vec<usize>) {
    let stack = [M1, V1, M2, V2, M3, V3, M4, V4, M5, TV1, TM1];
    let cond: Vec<(Layer, Rect)> = f.shapes.iter().filter(|(l, _)| stack.contains(l)).copied().collect();
    let mut parent: Vec<usize> = (0..cond.len()).collect();
    fn find(p: &mut Vec<usize>, i: usize) -> usize {
        let mut r = i;
        while p[r] != r {
            r = p[r];
        }
        let mut j = i;
        while p[j] != r {
            let n = p[j];
            p[j] = r;
            j = n;
        }
        r
    }
    let level = |l: &Layer| stack.iter().position(|s| s == l).unwrap();
    let mut by_level: Vec<Vec<usize>> = vec![vec![]; stack.len()];
    for (i, (l, _)) in cond.iter().enumerate() {
        by_level[level(l)].push(i);
    }
    for lv in 0..stack.len() {
        let is_cut = lv % 2 == 1;
        let items = by_level[lv].clone();
        if !is_cut {
            for a in 0..items.len() {
                for b in a + 1..items.len() {
                    if cond[items[a]].1.touches(&cond[items[b]].1) {
                        let (ra, rb) = (find(&mut parent, items[a]), find(&mut parent, items[b]));
                        parent[ra] = rb;
                    }
                }
            }
        } else {
            for &c in &items {
                for other in [lv - 1, lv + 1] {
                    for &mi in &by_level[other] {
                        if cond[c].1.intersect(&cond[mi].1).is_some() {
                            let (ra, rb) = (find(&mut parent, c), find(&mut parent, mi));
                            parent[ra] = rb;
                        }
                    }
                }
            }
        }
    }
    let roots = (0..cond.len()).map(|i| find(&mut parent, i)).collect();
    (cond, roots)
}

/// The net of the shape on `layer` that holds the point.
fn net_at(cond: &[(Layer, Rect)], roots: &[usize], layer: Layer, x: i64, y: i64) -> Option<usize> {
    cond.iter().position(|(l, r)| *l == layer && r.contains_point(x, y)).map(|i| roots[i])
}

fn leaf() -> sura::tile::leaf::Leaf {
    let out = tempfile::tempdir().unwrap();
    let r = tile_into(out.path(), &record(10, 1, 1, 22.45));
    let _ = r;
    sura::tile::leaf::Leaf::load(&out.path().join("gds/npn_unit.gds")).unwrap()
}

/// Every unit's collector, base and emitter reach pins c, b and e; every dummy's
/// terminals reach gnd; the four pins are four nets.
fn check_wiring(f: &Flat, lf: &sura::tile::leaf::Leaf, units: usize) {
    let (cond, roots) = nets(f);
    let pin = |name: &str| -> usize {
        let (l, _, x, y) = f.labels.iter().find(|(_, s, _, _)| s == name).unwrap_or_else(|| panic!("label {name}"));
        net_at(&cond, &roots, Layer(l.0, 0), *x, *y).unwrap_or_else(|| panic!("label {name} lies on no metal"))
    };
    let (c, b, e, g) = (pin("c"), pin("b"), pin("e"), pin("vss"));
    let mut all = vec![c, b, e, g];
    all.sort();
    all.dedup();
    assert_eq!(all.len(), 4, "c, b, e and gnd must be four nets");
    let mut active = 0;
    for &(x, y) in &f.units {
        let (cx, cy) = lf.c.shift(x, y).centre();
        let (bx, by) = lf.b.shift(x, y).centre();
        let (ex, ey) = lf.e.shift(x, y).centre();
        let nc = net_at(&cond, &roots, M1, cx, cy).unwrap();
        let nb = net_at(&cond, &roots, M1, bx, by).unwrap();
        let ne = net_at(&cond, &roots, M2, ex, ey).unwrap();
        if (nc, nb, ne) == (c, b, e) {
            active += 1;
        } else {
            assert_eq!((nc, nb, ne), (g, g, g), "unit at {x}, {y} is neither wired to c, b, e nor a dummy on gnd");
        }
    }
    assert_eq!(active, units, "units wired to c, b and e");
}

/// The guard ring: Activ, pSD and Metal1 cover its whole centre line, and each
/// side holds contacts.
fn check_ring_closed(f: &Flat) -> Result<(), String> {
    let act: Vec<Rect> = f.shapes.iter().filter(|(l, _)| *l == ACTIV).map(|(_, r)| *r).collect();
    let outer = act.iter().copied().reduce(|a, r| a.union(&r)).unwrap();
    let w = 1000; // guard_ring_width_um of these records
    let line = outer.grow(-w / 2);
    let mut pts = vec![];
    let step = 100;
    let mut x = line.x0;
    while x <= line.x1 {
        pts.push((x, line.y0));
        pts.push((x, line.y1));
        x += step;
    }
    let mut y = line.y0;
    while y <= line.y1 {
        pts.push((line.x0, y));
        pts.push((line.x1, y));
        y += step;
    }
    for layer in [ACTIV, PSD, M1] {
        for &(x, y) in &pts {
            if !f.shapes.iter().any(|(l, r)| *l == layer && r.contains_point(x, y)) {
                return Err(format!("guard ring open on layer {layer:?} at {x}, {y}"));
            }
        }
    }
    let sides = [
        Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + w),
        Rect::new(outer.x0, outer.y1 - w, outer.x1, outer.y1),
        Rect::new(outer.x0, outer.y0, outer.x0 + w, outer.y1),
        Rect::new(outer.x1 - w, outer.y0, outer.x1, outer.y1),
    ];
    for s in sides {
        if !f.shapes.iter().any(|(l, r)| *l == CONT && s.intersect(r) == Some(*r)) {
            return Err(format!("guard ring side {s:?} has no contact"));
        }
    }
    Ok(())
}

#[test]
fn default_design_reads_back_with_units_and_dummies_at_pitch() {
    let out = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(Path::new(ROOT).join("lna.toml")).unwrap();
    let d = Design::parse(&text).unwrap();
    let r = tile::run(&d, &opts(out.path())).unwrap();
    // The record's own m and rows (sura size writes m); one dummy at each row end.
    let (m, rows_n) = (d.size.m as usize, d.layout.rows as usize);
    assert_eq!((r.units, r.dummies), (m, 2 * rows_n));
    let f = flatten(&r.gds);
    assert_eq!(f.units.len(), m + 2 * rows_n);
    let px = (d.layout.pitch_x_um * 1000.0).round() as i64;
    let py = (d.layout.pitch_y_um * 1000.0).round() as i64;
    let (x0, y0) = (f.units.iter().map(|u| u.0).min().unwrap(), f.units.iter().map(|u| u.1).min().unwrap());
    let mut rows = vec![0usize; d.layout.rows as usize];
    for &(x, y) in &f.units {
        assert_eq!((x - x0) % px, 0, "unit x {x} off the pitch");
        assert_eq!((y - y0) % py, 0, "unit y {y} off the pitch");
        rows[((y - y0) / py) as usize] += 1;
    }
    // Lower rows take the extra units.
    let want: Vec<usize> = (0..rows_n).map(|i| m / rows_n + usize::from(i < m % rows_n) + 2).collect();
    assert_eq!(rows, want, "units and two dummies a row");
    check_wiring(&f, &leaf(), m);
    check_ring_closed(&f).unwrap();
    check_extent(&f, &r);
    // LEF: reads back with lef21, four pins, the size of the GDS.
    let lef = lef21::LefLibrary::open(&r.lef).unwrap();
    let mac = &lef.macros[0];
    let names: Vec<&str> = mac.pins.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, ["c", "b", "e", "vss"]);
    let (w, h) = mac.size.clone().unwrap();
    assert_eq!((w.to_string(), h.to_string()), (format!("{:.3}", r.width_um), format!("{:.3}", r.height_um)));
}

/// Everything drawn lies in the reported size, which the LEF states, and
/// touches all four edges of it.
fn check_extent(f: &Flat, r: &tile::TileReport) {
    let all = f.shapes.iter().map(|(_, r)| *r).reduce(|a, b| a.union(&b)).unwrap();
    let size = ((r.width_um * 1e3).round() as i64, (r.height_um * 1e3).round() as i64);
    assert_eq!((all.x0, all.y0, all.x1, all.y1), (0, 0, size.0, size.1), "drawn extent against the reported size");
}

#[test]
fn guard_ring_check_catches_a_gap() {
    // The check itself: one side cut in two must fail.
    let out = tempfile::tempdir().unwrap();
    let r = tile_into(out.path(), &record(10, 2, 1, 22.45));
    let mut f = flatten(&r.gds);
    assert!(check_ring_closed(&f).is_ok());
    let act = f.shapes.iter().filter(|(l, _)| *l == ACTIV).map(|(_, r)| *r).reduce(|a, r| a.union(&r)).unwrap();
    let cut = Rect::new(act.x1 - 1000, act.y0 + 3000, act.x1, act.y0 + 3300);
    let mut cut_shapes = vec![];
    for (l, s) in f.shapes.drain(..) {
        if l == ACTIV && s.intersect(&cut).is_some() && s.x0 >= cut.x0 {
            cut_shapes.push((l, Rect::new(s.x0, s.y0, s.x1, cut.y0)));
            cut_shapes.push((l, Rect::new(s.x0, cut.y1, s.x1, s.y1)));
        } else {
            cut_shapes.push((l, s));
        }
    }
    f.shapes = cut_shapes;
    let e = check_ring_closed(&f).unwrap_err();
    assert!(e.contains("open on layer"), "{e}");
}

#[test]
fn one_unit_builds() {
    let out = tempfile::tempdir().unwrap();
    let r = tile_into(out.path(), &record(10, 1, 1, 22.45));
    assert_eq!((r.units, r.dummies), (1, 2));
    let f = flatten(&r.gds);
    check_wiring(&f, &leaf(), 1);
    check_ring_closed(&f).unwrap();
}

#[test]
fn sixty_four_units_build() {
    let out = tempfile::tempdir().unwrap();
    let r = tile_into(out.path(), &record(10, 64, 8, 22.45));
    assert_eq!((r.units, r.dummies), (64, 16));
    let f = flatten(&r.gds);
    check_wiring(&f, &leaf(), 64);
    check_ring_closed(&f).unwrap();
    check_extent(&f, &r);
}

#[test]
fn uneven_rows_build() {
    // 7 units in 3 rows: 3, 2, 2.
    let out = tempfile::tempdir().unwrap();
    let r = tile_into(out.path(), &record(10, 7, 3, 22.45));
    assert_eq!(r.array.row_units, vec![3, 2, 2]);
    let f = flatten(&r.gds);
    check_wiring(&f, &leaf(), 7);
    check_ring_closed(&f).unwrap();
}

#[test]
fn pitch_just_outside_the_tie_window_fails() {
    let out = tempfile::tempdir().unwrap();
    for p in [22.44, 22.96] {
        let d = Design::parse(&record(10, 4, 2, p)).unwrap();
        let e = format!("{:#}", tile::run(&d, &opts(out.path())).unwrap_err());
        assert!(e.contains("tie rings touch only at 22.450 to 22.950 um"), "{e}");
    }
    assert!(!out.path().join("gds/npn_array.gds").exists());
    assert!(!out.path().join("lef/npn_array.lef").exists());
}

// The binary: failures name their cause, exit non-zero, and leave no GDS or LEF.
fn sura_fails(dir: &Path, record_text: Option<&str>, extra: &[&str]) -> String {
    let design = dir.join("lna.toml");
    if let Some(t) = record_text {
        std::fs::write(&design, t).unwrap();
    }
    let out = Command::new(env!("CARGO_BIN_EXE_sura"))
        .arg("tile")
        .arg(&design)
        .arg("--out")
        .arg(dir.join("build"))
        .args(extra)
        .current_dir(ROOT)
        .output()
        .unwrap();
    assert!(!out.status.success(), "sura tile should fail");
    for f in ["build/gds/npn_array.gds", "build/lef/npn_array.lef", "build/gds/npn_array.part", "build/lef/npn_array.part"] {
        assert!(!dir.join(f).exists(), "{f} left behind");
    }
    String::from_utf8_lossy(&out.stderr).to_string()
}

#[test]
fn missing_leaf_script_fails_cleanly() {
    let dir = tempfile::tempdir().unwrap();
    let e = sura_fails(dir.path(), Some(&record(10, 16, 4, 22.45)), &["--leaf-script", "kit/ihp-sg13g2/no_such_leaf.py"]);
    assert!(e.contains("leaf script kit/ihp-sg13g2/no_such_leaf.py not found"), "{e}");
}

#[test]
fn broken_leaf_script_fails_cleanly() {
    // A leaf script that exits without writing the leaf.
    let dir = tempfile::tempdir().unwrap();
    let script = dir.path().join("leaf.py");
    std::fs::write(&script, "import sys\nsys.exit(3)\n").unwrap();
    let e = sura_fails(dir.path(), Some(&record(10, 16, 4, 22.45)), &["--leaf-script", script.to_str().unwrap()]);
    assert!(e.contains("failed"), "{e}");
}

#[test]
fn garbled_record_fails_cleanly() {
    let dir = tempfile::tempdir().unwrap();
    let e = sura_fails(dir.path(), Some("kit = \"ihp-sg13g2\"\n[size\nnx = "), &[]);
    assert!(e.contains("does not parse"), "{e}");
}

#[test]
fn missing_record_fails_cleanly() {
    let dir = tempfile::tempdir().unwrap();
    let e = sura_fails(dir.path(), None, &[]);
    assert!(e.contains("cannot read the design record"), "{e}");
}

#[test]
fn zero_units_fail_cleanly() {
    let dir = tempfile::tempdir().unwrap();
    let e = sura_fails(dir.path(), Some(&record(10, 0, 1, 22.45)), &[]);
    assert!(e.contains("size.m = 0"), "{e}");
}

#[test]
fn wrong_kit_fails_cleanly() {
    let dir = tempfile::tempdir().unwrap();
    let text = record(10, 16, 4, 22.45).replace("ihp-sg13g2", "nokit");
    let e = sura_fails(dir.path(), Some(&text), &[]);
    assert!(e.contains("unknown kit \"nokit\""), "{e}");
}
