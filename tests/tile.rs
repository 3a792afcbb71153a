use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef};
use std::path::{Path, PathBuf};
use std::process::Command;
use sura::design::Design;
use sura::tile::geom::*;
use sura::tile::{self, TileOptions};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

// RECORDS AND RUNS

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

// READING THE GDS

/// Shapes of the top cell with every npn_unit instance flattened in.
struct Flat {
    shapes: Vec<(Layer, Rect)>,
    units: Vec<(i64, i64)>,
    labels: Vec<(Layer, String, i64, i64)>,
}

fn rect_of(xy: &[gds21::GdsPoint]) -> Rect {
    let xs: Vec<i64> = xy.iter().map(|p| p.x as i64).collect();
    let ys: Vec<i64> = xy.iter().map(|p| p.y as i64).collect();
    Rect::new(
        *xs.iter().min().unwrap(),
        *ys.iter().min().unwrap(),
        *xs.iter().max().unwrap(),
        *ys.iter().max().unwrap(),
    )
}

fn flatten(gds: &Path) -> Flat {
    let lib = GdsLibrary::load(gds).unwrap();
    let top = lib.structs.iter().find(|s| s.name == "npn_array").expect("top cell npn_array");
    let leaf = lib.structs.iter().find(|s| s.name == "npn_unit").expect("leaf cell npn_unit");
    // Leaf rectangles (metal, vias): boundaries of five points only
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
    tile_into(out.path(), &record(10, 1, 1, 22.45));
    sura::tile::leaf::Leaf::load(&out.path().join("gds/npn_unit.gds")).unwrap()
}

/// Every unit's collector, base and emitter reach pins c, b and e; every dummy's
/// terminals reach vss; the four pins are four nets.
fn check_wiring(f: &Flat, leaf: &sura::tile::leaf::Leaf, units: usize) {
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
        let (cx, cy) = leaf.c.shift(x, y).centre();
        let (bx, by) = leaf.b.shift(x, y).centre();
        let (ex, ey) = leaf.e.shift(x, y).centre();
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

/// The product's check on the GDS as written, with the records' 1.0 um ring.
fn check_ring(gds: &Path) -> Result<(), String> {
    tile::ring::check_gds(gds, "npn_array", 1000).map_err(|e| format!("{e:#}"))
}

// BUILDS

#[test]
fn default_design_reads_back_with_units_and_dummies_at_pitch() {
    let out = tempfile::tempdir().unwrap();
    let text = std::fs::read_to_string(Path::new(ROOT).join("lna.toml")).unwrap();
    let d = Design::parse(&text).unwrap();
    let r = tile::run(&d, &opts(out.path())).unwrap();

    // The record's own m and rows, a dummy at each row end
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
    // Lower rows take the extra units
    let want: Vec<usize> = (0..rows_n).map(|i| m / rows_n + usize::from(i < m % rows_n) + 2).collect();
    assert_eq!(rows, want, "units and two dummies a row");

    // Wiring, ring and extent
    check_wiring(&f, &leaf(), m);
    let width = tile::array::um_to_nm(d.layout.guard_ring_width_um);
    tile::ring::check_gds(&r.gds, "npn_array", width).unwrap();
    check_extent(&f, &r);

    // LEF read back with lef21, four pins, the size of the GDS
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

// GUARD RING

/// A copy of the GDS, named `name` beside it, with its top cell edited.
fn rewrite(gds: &Path, name: &str, edit: impl FnOnce(&mut GdsStruct)) -> PathBuf {
    let mut lib = GdsLibrary::load(gds).unwrap();
    edit(lib.structs.iter_mut().find(|s| s.name == "npn_array").unwrap());
    let to = gds.with_file_name(name);
    lib.save(&to).unwrap();
    to
}

/// Top-level boundaries passed through `cut`, which gives the rectangles to
/// draw in place of one.
fn recut(top: &mut GdsStruct, cut: impl Fn(Layer, Rect) -> Vec<Rect>) {
    let elems = std::mem::take(&mut top.elems);
    for e in elems {
        match &e {
            GdsElement::GdsBoundary(b) if b.xy.len() == 5 => {
                let l = Layer(b.layer, b.datatype);
                for r in cut(l, rect_of(&b.xy)) {
                    let pts = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)];
                    let xy = pts.iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect();
                    top.elems.push(GdsElement::GdsBoundary(gds21::GdsBoundary { xy, ..b.clone() }));
                }
            }
            _ => top.elems.push(e),
        }
    }
}

/// The guard ring's outer edge: the outline of all Activ.
fn ring_outer(f: &Flat) -> Rect {
    f.shapes.iter().filter(|(l, _)| *l == ACTIV).map(|(_, r)| *r).reduce(|a, r| a.union(&r)).unwrap()
}

fn two_units() -> (tempfile::TempDir, PathBuf, Rect) {
    let out = tempfile::tempdir().unwrap();
    let r = tile_into(out.path(), &record(10, 2, 1, 22.45));
    let outer = ring_outer(&flatten(&r.gds));
    (out, r.gds, outer)
}

#[test]
fn guard_ring_check_catches_a_gap() {
    // The top side cut at its middle, 1 nm apart or abutting
    let (_out, gds, outer) = two_units();
    assert_eq!(check_ring(&gds), Ok(()));
    let (x, y) = (snap((outer.x0 + outer.x1) / 2), outer.y1 - 500);
    for (layer, name) in [(ACTIV, "Activ"), (PSD, "pSD"), (M1, "Metal1")] {
        for gap in [1, 0] {
            let cut = rewrite(&gds, &format!("cut_{name}_{gap}.gds"), |top| {
                recut(top, |l, r| {
                    if l == layer && r.contains_point(x, y) {
                        vec![Rect::new(r.x0, r.y0, x, r.y1), Rect::new(x + gap, r.y0, r.x1, r.y1)]
                    } else {
                        vec![r]
                    }
                })
            });
            let res = check_ring(&cut);
            if gap == 0 {
                assert_eq!(res, Ok(()), "{name} in two abutting pieces");
                continue;
            }
            let want = format!(
                "npn_array: guard ring open on {name}, top side, x {:.3} to {:.3} um ({})",
                x as f64 / 1e3,
                (x + 1) as f64 / 1e3,
                cut.display()
            );
            assert_eq!(res, Err(want));
        }
    }
}

#[test]
fn guard_ring_missing_fails() {
    let (_out, gds, outer) = two_units();
    let inner = outer.grow(-1000);
    let bare = rewrite(&gds, "bare.gds", |top| {
        recut(top, |l, r| {
            let ring = [ACTIV, PSD, CONT, M1].contains(&l) && inner.intersect(&r) != Some(r);
            if ring {
                vec![]
            } else {
                vec![r]
            }
        })
    });
    let e = check_ring(&bare).unwrap_err();
    assert!(e.starts_with("npn_array: no guard ring around every HBT, 4 of 4 instances"), "{e}");
}

#[test]
fn guard_ring_side_without_contacts_fails() {
    let (_out, gds, outer) = two_units();
    let bare = rewrite(&gds, "no_left_contacts.gds", |top| {
        recut(top, |l, r| if l == CONT && r.x1 <= outer.x0 + 1000 { vec![] } else { vec![r] })
    });
    let e = check_ring(&bare).unwrap_err();
    assert_eq!(e, format!("npn_array: guard ring has no contact on its left side ({})", bare.display()));
}

#[test]
fn hbt_outside_the_guard_ring_fails() {
    let (_out, gds, outer) = two_units();
    let x = outer.x1 + 5000;
    let stray = rewrite(&gds, "stray.gds", |top| {
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: "npn_unit".into(),
            xy: GdsPoint::new(x as i32, 10_000),
            ..Default::default()
        }))
    });
    let e = check_ring(&stray).unwrap_err();
    let want = format!("npn_array: no guard ring around every HBT, 1 of 5 instances reach into the 1.000 um frame inside the outer Activ edge, the first placed at x {:.3}, y 10.000 um", x as f64 / 1e3);
    assert!(e.starts_with(&want), "{e}");
}

#[test]
fn ring_check_of_a_missing_garbled_or_foreign_gds_fails() {
    let (out, gds, _) = two_units();
    let e = check_ring(&out.path().join("gds/none.gds")).unwrap_err();
    assert!(e.contains("npn_array: cannot read") && e.contains("none.gds"), "{e}");
    let bytes = std::fs::read(&gds).unwrap();
    let half = out.path().join("gds/half.gds");
    std::fs::write(&half, &bytes[..bytes.len() / 2]).unwrap();
    let e = check_ring(&half).unwrap_err();
    assert!(e.contains("half.gds is no readable GDS"), "{e}");
    let renamed = rewrite(&gds, "renamed.gds", |top| top.name = "other".into());
    let e = check_ring(&renamed).unwrap_err();
    assert!(e.contains("no cell npn_array"), "{e}");
}

#[test]
fn tile_failing_the_ring_check_keeps_the_gds_and_writes_no_lef() {
    // A leaf with Activ 2 um left of its tie ring puts the left dummy's Activ
    // outside the guard ring.
    let dir = tempfile::tempdir().unwrap();
    let design = dir.path().join("lna.toml");
    std::fs::write(&design, record(10, 2, 1, 22.45)).unwrap();
    let lef = dir.path().join("build/lef/npn_array.lef");
    std::fs::create_dir_all(lef.parent().unwrap()).unwrap();
    std::fs::write(&lef, "stale").unwrap();
    let out = Command::new(env!("CARGO_BIN_EXE_sura"))
        .args(["tile", design.to_str().unwrap(), "--out", dir.path().join("build").to_str().unwrap()])
        .args(["--leaf-script", "tests/cases/stray_activ_leaf.py"])
        .current_dir(ROOT)
        .output()
        .unwrap();
    let e = String::from_utf8_lossy(&out.stderr);
    assert!(!out.status.success(), "sura tile should fail: {e}");
    assert!(e.contains("sura tile: npn_array: no guard ring around every HBT, 1 of 4 instances"), "{e}");
    assert!(
        e.contains("npn_array.gds failed the guard ring check: it is kept for inspection, no LEF was written"),
        "{e}"
    );
    assert!(e.contains("the LEF of an earlier run"), "{e}");
    assert!(dir.path().join("build/gds/npn_array.gds").is_file());
    assert!(!lef.exists(), "stale LEF left beside a GDS that failed");
}

// SIZES

#[test]
fn one_unit_builds() {
    let out = tempfile::tempdir().unwrap();
    let r = tile_into(out.path(), &record(10, 1, 1, 22.45));
    assert_eq!((r.units, r.dummies), (1, 2));
    let f = flatten(&r.gds);
    check_wiring(&f, &leaf(), 1);
    check_ring(&r.gds).unwrap();
}

#[test]
fn sixty_four_units_build() {
    let out = tempfile::tempdir().unwrap();
    let r = tile_into(out.path(), &record(10, 64, 8, 22.45));
    assert_eq!((r.units, r.dummies), (64, 16));
    let f = flatten(&r.gds);
    check_wiring(&f, &leaf(), 64);
    check_ring(&r.gds).unwrap();
    check_extent(&f, &r);
}

#[test]
fn uneven_rows_build() {
    let out = tempfile::tempdir().unwrap();
    let r = tile_into(out.path(), &record(10, 7, 3, 22.45));
    assert_eq!(r.array.row_units, vec![3, 2, 2]);
    let f = flatten(&r.gds);
    check_wiring(&f, &leaf(), 7);
    check_ring(&r.gds).unwrap();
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

// FAILURES OF THE BINARY

/// Runs sura tile, which must fail and leave no GDS or LEF; returns stderr.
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
    for f in
        ["build/gds/npn_array.gds", "build/lef/npn_array.lef", "build/gds/npn_array.part", "build/lef/npn_array.part"]
    {
        assert!(!dir.join(f).exists(), "{f} left behind");
    }
    String::from_utf8_lossy(&out.stderr).to_string()
}

#[test]
fn missing_leaf_script_fails_cleanly() {
    let dir = tempfile::tempdir().unwrap();
    let e =
        sura_fails(dir.path(), Some(&record(10, 16, 4, 22.45)), &["--leaf-script", "kit/ihp-sg13g2/no_such_leaf.py"]);
    assert!(e.contains("leaf script kit/ihp-sg13g2/no_such_leaf.py not found"), "{e}");
}

#[test]
fn broken_leaf_script_fails_cleanly() {
    // Exits without writing the leaf
    let dir = tempfile::tempdir().unwrap();
    let script = dir.path().join("leaf.py");
    std::fs::write(&script, "import sys\nsys.exit(3)\n").unwrap();
    let e = sura_fails(dir.path(), Some(&record(10, 16, 4, 22.45)), &["--leaf-script", script.to_str().unwrap()]);
    assert!(e.contains("failed"), "{e}");
}

/// The junk leaf stays for inspection until the next run into OUT removes it.
#[test]
fn junk_leaf_names_the_script_and_the_file() {
    let dir = tempfile::tempdir().unwrap();
    let e = sura_fails(dir.path(), Some(&record(10, 16, 4, 22.45)), &["--leaf-script", "tests/cases/junk_leaf.py"]);
    let at =
        e.find(" wrote ").and_then(|i| e[i..].find(", kept").map(|j| (i + 7, i + j))).unwrap_or_else(|| panic!("{e}"));
    let kept = PathBuf::from(&e[at.0..at.1]);
    assert!(
        e.contains("sura tile: leaf script tests/cases/junk_leaf.py wrote ")
            && e.contains("the leaf is no readable GDS"),
        "{e}"
    );
    assert!(kept.starts_with(dir.path().join("build")) && kept.ends_with("npn_unit.gds"), "{e}");
    assert_eq!(std::fs::read_to_string(&kept).unwrap(), "not a GDS stream\n");
    assert!(!dir.path().join("build/gds").exists(), "the junk leaf was written as the product's");

    // Removed by the next run, which draws no leaf
    sura_fails(dir.path(), None, &["--leaf-script", "tests/cases/failing_leaf.py"]);
    assert!(!kept.parent().unwrap().exists(), "{} outlived the next run", kept.display());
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
