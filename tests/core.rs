use gds21::{GdsElement, GdsLibrary, GdsStrans, GdsStruct};
use std::collections::BTreeMap;
use std::path::Path;
use sura::design::Design;
use sura::net;
use sura::tile::bias;
use sura::tile::geom::*;

mod common;
use common::{record, tile_into};

// READING THE GDS

// A placement as GDS has it: mirrored in y first, then turned anticlockwise, then moved
#[derive(Clone, Copy)]
struct Placement {
    reflected: bool,
    quarters: i64,
    at: (i64, i64),
}

impl Placement {
    fn of(strans: &Option<GdsStrans>, at: (i64, i64)) -> Placement {
        let Some(s) = strans else { return Placement { reflected: false, quarters: 0, at } };
        assert!(s.mag.unwrap_or(1.0) == 1.0 && !s.abs_mag && !s.abs_angle, "a scaled instance: {s:?}");
        let angle = s.angle.unwrap_or(0.0);
        assert!((0.0..360.0).contains(&angle) && angle % 90.0 == 0.0, "an instance turned by {angle} degrees");
        Placement { reflected: s.reflected, quarters: (angle / 90.0) as i64, at }
    }

    fn apply(&self, (x, y): (i64, i64)) -> (i64, i64) {
        let y = if self.reflected { -y } else { y };
        let (x, y) = match self.quarters {
            0 => (x, y),
            1 => (-y, x),
            2 => (-x, -y),
            _ => (y, -x),
        };
        (x + self.at.0, y + self.at.1)
    }
}

fn bbox(points: impl Iterator<Item = (i64, i64)>) -> Rect {
    let points: Vec<(i64, i64)> = points.collect();
    let xs = points.iter().map(|p| p.0);
    let ys = points.iter().map(|p| p.1);
    Rect::new(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap())
}

// Every boundary of a cell and the cells below it, in the cell's frame
fn flatten(
    cells: &BTreeMap<&str, &GdsStruct>,
    name: &str,
    to_top: &dyn Fn((i64, i64)) -> (i64, i64),
    out: &mut Vec<(Layer, Rect)>,
) {
    let cell = cells.get(name).unwrap_or_else(|| panic!("no cell {name} in the GDS"));
    for e in &cell.elems {
        match e {
            GdsElement::GdsBoundary(b) => {
                out.push((Layer(b.layer, b.datatype), bbox(b.xy.iter().map(|p| to_top((p.x as i64, p.y as i64))))))
            }
            GdsElement::GdsStructRef(r) => {
                let p = Placement::of(&r.strans, (r.xy.x as i64, r.xy.y as i64));
                flatten(cells, &r.name, &|q| to_top(p.apply(q)), out);
            }
            GdsElement::GdsTextElem(_) => {}
            e => panic!("{name} holds {e:?}, which no check here reads"),
        }
    }
}

struct Placed {
    cell: String,
    at: (i64, i64),
    outline: Rect,
}

struct Core {
    tops: Vec<String>,
    placed: Vec<Placed>,
    top_boundaries: Vec<(Layer, Rect)>,
    labels: Vec<(Layer, String, (i64, i64))>,
    extent: Rect,
}

fn read_core(gds: &Path) -> Core {
    let lib = GdsLibrary::load(gds).unwrap();
    let cells: BTreeMap<&str, &GdsStruct> = lib.structs.iter().map(|s| (s.name.as_str(), s)).collect();
    assert_eq!(cells.len(), lib.structs.len(), "two cells of one name");
    let referenced: Vec<&str> = lib
        .structs
        .iter()
        .flat_map(|s| &s.elems)
        .filter_map(|e| match e {
            GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
            _ => None,
        })
        .collect();
    let tops = lib.structs.iter().map(|s| s.name.clone()).filter(|n| !referenced.contains(&n.as_str())).collect();
    let top = cells["lna_core"];

    let mut core = Core { tops, placed: vec![], top_boundaries: vec![], labels: vec![], extent: Rect::new(0, 0, 0, 0) };
    for e in &top.elems {
        match e {
            GdsElement::GdsStructRef(r) => {
                let p = Placement::of(&r.strans, (r.xy.x as i64, r.xy.y as i64));
                let mut shapes = vec![];
                flatten(&cells, &r.name, &|q| p.apply(q), &mut shapes);
                let outline = shapes.iter().map(|(_, s)| *s).reduce(|a, s| a.union(&s)).expect("an empty cell");
                core.placed.push(Placed { cell: r.name.clone(), at: p.at, outline });
            }
            GdsElement::GdsBoundary(b) => core
                .top_boundaries
                .push((Layer(b.layer, b.datatype), bbox(b.xy.iter().map(|p| (p.x as i64, p.y as i64))))),
            GdsElement::GdsTextElem(t) => {
                core.labels.push((Layer(t.layer, t.texttype), t.string.clone(), (t.xy.x as i64, t.xy.y as i64)))
            }
            e => panic!("lna_core holds {e:?}"),
        }
    }
    let mut all = vec![];
    flatten(&cells, "lna_core", &|q| q, &mut all);
    core.extent = all.iter().map(|(_, r)| *r).reduce(|a, r| a.union(&r)).unwrap();
    core
}

// Cell of every netlist instance, as the tiler names it
fn expected_cells(d: &Design) -> BTreeMap<String, usize> {
    let cell = net::lna_core(d, d.net.as_ref().unwrap(), net::Probes::default()).unwrap();
    let mut count = BTreeMap::new();
    for i in &cell.insts {
        let name = match i.cell.as_str() {
            "npn_array" | "lna_bias" => i.cell.clone(),
            "npn13G2" => {
                let nx = i.params.iter().find(|(k, _)| k.eq_ignore_ascii_case("nx")).unwrap();
                format!("npn_one_nx{}", nx.1)
            }
            kind => bias::leaf_name(kind, &bias::leaf_args(kind, &i.params).unwrap()),
        };
        *count.entry(name).or_insert(0) += 1;
    }
    count
}

fn um(v: &impl ToString) -> i64 {
    (v.to_string().parse::<f64>().unwrap() * 1e3).round() as i64
}

fn metal_name(number: i16) -> &'static str {
    METALS.iter().find(|(l, _)| l.0 == number).map(|(_, n)| *n).unwrap_or_else(|| panic!("layer {number} is no metal"))
}

// THE COMMITTED FLOORPLAN

#[test]
fn the_committed_core_places_every_instance_once_with_its_pins_at_the_outline() {
    let dir = tempfile::tempdir().unwrap();
    let r = tile_into(dir.path(), &record()).unwrap();
    let c = r.core.expect("the committed record has a floorplan of lna_core");
    assert_eq!(c.gds, dir.path().join("gds/lna_core.gds"));
    let d = Design::parse(&record()).unwrap();
    let gds = read_core(&c.gds);
    assert_eq!(gds.tops, ["lna_core"]);

    // Every netlist instance once, on the grid, no two outlines overlapping
    let mut found: BTreeMap<String, usize> = BTreeMap::new();
    for p in &gds.placed {
        *found.entry(p.cell.clone()).or_insert(0) += 1;
    }
    let want = expected_cells(&d);
    assert_eq!(found, want);
    assert_eq!(gds.placed.len(), c.devices);
    assert_eq!((want["npn_array"], want["npn_one_nx2"], want["lna_bias"]), (2, 1, 1));
    for p in &gds.placed {
        assert_eq!((p.at.0 % GRID, p.at.1 % GRID), (0, 0), "{} at {:?} off the grid", p.cell, p.at);
    }
    for (i, a) in gds.placed.iter().enumerate() {
        for b in &gds.placed[i + 1..] {
            assert!(
                a.outline.intersect(&b.outline).is_none(),
                "{} at {:?} overlaps {} at {:?}",
                a.cell,
                a.outline,
                b.cell,
                b.outline
            );
        }
    }

    // The LEF's size is the outline, and everything drawn lies in it
    let lef = lef21::LefLibrary::open(&c.lef).unwrap();
    assert_eq!(lef.macros.len(), 1);
    let block = &lef.macros[0];
    assert_eq!(block.name, "lna_core");
    let (w, h) = block.size.clone().unwrap();
    let outline = Rect::new(0, 0, um(&w), um(&h));
    let origin = block.origin.clone().unwrap();
    assert_eq!((um(&origin.x), um(&origin.y)), (0, 0));
    assert_eq!((outline.w(), outline.h()), ((c.width_um * 1e3).round() as i64, (c.height_um * 1e3).round() as i64));
    assert_eq!(
        gds.extent.intersect(&outline),
        Some(gds.extent),
        "drawn {:?} beyond the outline {outline:?}",
        gds.extent
    );

    // Each port: one label in the top cell, on a pin shape at the outline, under which the metal runs
    let mut pins: BTreeMap<String, (Layer, Rect)> = BTreeMap::new();
    for port in net::PORTS {
        let labels: Vec<&(Layer, String, (i64, i64))> = gds.labels.iter().filter(|l| l.1 == port).collect();
        assert_eq!(labels.len(), 1, "labels of {port}");
        let (layer, _, (x, y)) = *labels[0];
        assert_eq!(layer.1, 25, "label {port} on {layer:?}, no label layer");
        let metal = Layer(layer.0, 0);
        let pin = gds
            .top_boundaries
            .iter()
            .find(|(l, r)| *l == pin_of(metal) && r.contains_point(x, y))
            .map(|(_, r)| *r)
            .unwrap_or_else(|| panic!("label {port} on no pin shape"));
        let at_edge = pin.x0 == outline.x0 || pin.x1 == outline.x1 || pin.y0 == outline.y0 || pin.y1 == outline.y1;
        assert!(at_edge, "pin {port} at {pin:?} does not reach the outline {outline:?}");
        assert!(
            gds.top_boundaries.iter().any(|(l, r)| *l == metal && r.intersect(&pin) == Some(pin)),
            "pin {port} at {pin:?} has no {} under it",
            metal_name(metal.0)
        );
        pins.insert(port.to_string(), (metal, pin));
    }
    assert_eq!(gds.labels.len(), net::PORTS.len(), "labels of no port");

    // The LEF's pins are the GDS's
    let mut lef_pins: BTreeMap<String, (String, Rect)> = BTreeMap::new();
    for p in &block.pins {
        assert_eq!(
            (p.ports.len(), p.ports[0].layers.len(), p.ports[0].layers[0].geometries.len()),
            (1, 1, 1),
            "pin {}",
            p.name
        );
        let layer = &p.ports[0].layers[0];
        let rect = match &layer.geometries[0] {
            lef21::LefGeometry::Shape(lef21::LefShape::Rect(a, b)) => Rect::new(um(&a.x), um(&a.y), um(&b.x), um(&b.y)),
            g => panic!("pin {} is {g:?}", p.name),
        };
        assert!(lef_pins.insert(p.name.clone(), (layer.layer_name.clone(), rect)).is_none(), "two pins {}", p.name);
    }
    let gds_pins: BTreeMap<String, (String, Rect)> =
        pins.iter().map(|(n, (l, r))| (n.clone(), (metal_name(l.0).to_string(), *r))).collect();
    assert_eq!(lef_pins, gds_pins);
}

// FLOORPLAN ERRORS

fn edited(from: &str, to: &str) -> String {
    let text = record();
    assert_eq!(text.matches(from).count(), 1, "{from:?} once in lna.toml");
    text.replace(from, to)
}

// Each edit fails through tile::run, naming what is wrong, and writes no lna_core
fn refused(cases: &[(String, &[&str])]) {
    for (text, says) in cases {
        let dir = tempfile::tempdir().unwrap();
        let e = match tile_into(dir.path(), text) {
            Ok(_) => panic!("tiled with {says:?} wrong"),
            Err(e) => format!("{e:#}"),
        };
        for s in *says {
            assert!(e.contains(s), "{s:?} not in: {e}");
        }
        for file in ["gds/lna_core.gds", "lef/lna_core.lef"] {
            assert!(!dir.path().join(file).exists(), "{file} written for {says:?}");
        }
        assert!(dir.path().join("gds/lna_bias.gds").exists(), "the run stopped before lna_core: {e}");
    }
}

#[test]
fn a_floorplan_that_leaves_out_or_invents_a_device_fails() {
    let missing = edited(r#"devices = ["XCD_VDD_*", "XRD_VDD"]"#, r#"devices = ["XCD_VDD_*"]"#);
    let extra = edited(r#"devices = ["XCD_VDD_*", "XRD_VDD"]"#, r#"devices = ["XCD_VDD_*", "XRD_VDD", "XRD_SPARE"]"#);
    refused(&[
        (missing, &["layout.core places 1 of lna_core: XRD_VDD"]),
        (extra, &["layout.core.place 12", "\"XRD_SPARE\" names no device of lna_core"]),
    ]);
}

#[test]
fn a_garbled_wire_fails() {
    let emit = "from = \"XQ1.e\"\nto = \"edge:left\"\nlayer = \"TopMetal1\"";
    refused(&[
        (
            edited(emit, "from = \"XQ1.e\"\nto = \"edge:middle\"\nlayer = \"TopMetal1\""),
            &["layout.core.wire 1 (emit from XQ1.e to edge:middle)", "edge:middle is no side"],
        ),
        (
            edited(emit, "from = \"XQ1.emitter\"\nto = \"edge:left\"\nlayer = \"TopMetal1\""),
            &["layout.core.wire 1", "XQ1 has no terminal \"emitter\" (it has c, b, e, vss)"],
        ),
        (
            edited(emit, "from = \"XQ1.e\"\nto = \"edge:left\"\nlayer = \"Metal9\""),
            &["layout.core.wire 1", "layer \"Metal9\" is none of Metal1, Metal2, Metal3, Metal4, Metal5, TopMetal1"],
        ),
    ]);
}

// CURRENT CHECK

fn core_paths_of(text: &str) -> (tempfile::TempDir, Vec<sura::tile::current::Path>) {
    let dir = tempfile::tempdir().unwrap();
    let r = tile_into(dir.path(), text).unwrap();
    (dir, r.core.expect("a floorplan of lna_core").paths)
}

#[test]
fn the_vdd_head_of_rl_against_a_hand_count() {
    let (_dir, paths) = core_paths_of(&record());
    let d = Design::parse(&record()).unwrap();
    let c = d.currents.as_ref().unwrap();
    let find = |name: &str, part: &str| {
        paths.iter().find(|p| p.name == name && p.part == part).unwrap_or_else(|| panic!("no path {name}, {part}"))
    };

    // The vdd strap covers RL's 9.96 um head: one column at a pitch of 0.41 um
    // less 0.05 um of endcap at each end, (9960 - 100 - 190) / 410 + 1 = 24 cuts,
    // at 0.4 mA a cut. It carries the whole vdd net: RL, lna_bias and the damped
    // decoupling.
    let strap = "layout.core.wire 18 (vdd from XRL.1 to edge:right), at XRL.1";
    let vdd = c.lna_core["XRL"][0] + c.lna_core["XBIAS"][0] + c.lna_core["XRD_VDD"][0];
    for via in ["Via1", "Via2"] {
        let p = find(strap, &format!("{via} x 24"));
        assert!((p.limit_ma - 9.6).abs() < 1e-9, "{p:?}");
        assert!((p.current_ma - vdd).abs() < 1e-6, "{p:?} against {vdd} mA by hand");
    }

    // The head's ContBar, 9.86 um, counts as 29 contacts of 0.3 mA, and carries RL's current
    let head = find("XRL.1 head", "Cont x 29");
    assert!((head.limit_ma - 8.7).abs() < 1e-9 && (head.current_ma - c.lna_core["XRL"][0]).abs() < 1e-9, "{head:?}");

    // The 6 um Metal4 drop to Q2's collector bar holds 12 mA
    let drop = find("layout.core.wire 12 (outc from XRL.2 to XQ2.c)", "Metal4 6.00 um");
    assert!((drop.limit_ma - 12.0).abs() < 1e-9 && (drop.current_ma - c.lna_core["XRL"][0].abs()).abs() < 1e-6);
    assert!(paths.iter().all(|p| p.current_ma <= p.limit_ma), "a path over its limit");
}

// Each edit of [currents] fails before the first leaf is drawn
#[test]
fn a_missing_stale_or_garbled_current_record_fails() {
    let text = record();
    let head = &text[..text.find("\n# Written by `sura net` (src/net/currents.rs)").unwrap()];
    let one = |from: &str, to: &str| {
        assert_eq!(text.matches(from).count(), 1, "{from:?} once in lna.toml");
        text.replace(from, to)
    };
    let xrl = text.lines().find(|l| l.starts_with("XRL = [")).unwrap().to_string();
    let cases: Vec<(String, &str)> = vec![
        (head.to_string(), "the record has no [currents]"),
        (one("rl_ohm = 120.0", "rl_ohm = 121.0"), "[currents] were measured on another schematic"),
        (one(&xrl, "XRL = [7.6, -7.6]"), "currents.lna_core.XRL holds 2 currents for 3 terminals"),
        (one(&xrl, ""), "[currents.lna_core] has no XRL"),
        (one(&xrl, &format!("{xrl}\nXSPARE = [0.0, 0.0]")), "[currents.lna_core] has XSPARE"),
        (one(&xrl, "XRL = [7.6, \"x\", 0.0]"), "does not parse"),
        (one(&xrl, "XRL = [7.6, nan, 0.0]"), "a finite current for every terminal"),
        (one("supply_limit_ma = 8.0", "supply_limit_ma = 7.0"), "is over currents.supply_limit_ma"),
    ];
    for (text, says) in cases {
        let dir = tempfile::tempdir().unwrap();
        let e = match tile_into(dir.path(), &text) {
            Ok(_) => panic!("tiled with {says:?}"),
            Err(e) => format!("{e:#}"),
        };
        assert!(e.contains(says), "{says:?} not in: {e}");
        assert!(!dir.path().join("gds").exists(), "a leaf was drawn before {says:?}");
    }
}
