use gds21::{GdsElement, GdsLibrary};
use std::collections::BTreeMap;
use std::path::Path;
use sura::design::Design;
use sura::kit::Kit;
use sura::net;
use sura::tile::bias::{self, BiasCell, BIAS_CELL};
use sura::tile::geom::*;
use sura::tile;

mod common;
use common::{opts, record, tile_into};

fn built(out: &Path, text: &str) -> BiasCell {
    let d = Design::parse(text).unwrap();
    let leaves = tile::draw_bias_leaves(&d, &Kit::open(&d.kit).unwrap(), &opts(out)).unwrap();
    bias::build(&d, leaves).unwrap()
}

// Leaf name of every netlist device, counted
fn expected_leaves(d: &Design) -> BTreeMap<String, usize> {
    let cell = net::lna_bias(d, d.net.as_ref().unwrap(), net::Probes::default()).unwrap();
    let mut count = BTreeMap::new();
    for i in &cell.insts {
        let args = bias::leaf_args(&i.cell, &i.params).unwrap();
        *count.entry(bias::leaf_name(&i.cell, &args)).or_insert(0) += 1;
    }
    count
}

// Instances of the top cell read back: leaf name and placed box
fn instances(gds: &Path) -> Vec<(String, Rect)> {
    let lib = GdsLibrary::load(gds).unwrap();
    let boxes: BTreeMap<String, Rect> = lib
        .structs
        .iter()
        .filter(|s| s.name != BIAS_CELL)
        .map(|s| {
            let pts: Vec<(i64, i64)> = s
                .elems
                .iter()
                .filter_map(|e| match e {
                    GdsElement::GdsBoundary(b) => {
                        Some(b.xy.iter().map(|p| (p.x as i64, p.y as i64)).collect::<Vec<_>>())
                    }
                    _ => None,
                })
                .flatten()
                .collect();
            let xs = pts.iter().map(|p| p.0);
            let ys = pts.iter().map(|p| p.1);
            (
                s.name.clone(),
                Rect::new(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap()),
            )
        })
        .collect();
    let top = lib.structs.iter().find(|s| s.name == BIAS_CELL).expect("top cell lna_bias");
    top.elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsStructRef(r) => {
                let b = boxes[&r.name];
                let (x, y) = (r.xy.x as i64, r.xy.y as i64);
                let flip = r.strans.as_ref().is_some_and(|s| s.reflected);
                let placed = if flip { Rect::new(b.x0 + x, y - b.y1, b.x1 + x, y - b.y0) } else { b.shift(x, y) };
                Some((r.name.clone(), placed))
            }
            _ => None,
        })
        .collect()
}

#[test]
fn every_device_is_placed_once_and_none_overlaps() {
    let dir = tempfile::tempdir().unwrap();
    let r = tile_into(dir.path(), &record()).unwrap();
    let b = r.bias.expect("the committed record has a floorplan of lna_bias");
    let d = Design::parse(&record()).unwrap();

    // Devices by leaf, read back from the GDS; the ties are the rest
    let found = instances(&b.gds);
    let mut count: BTreeMap<String, usize> = BTreeMap::new();
    for (name, _) in &found {
        *count.entry(name.clone()).or_insert(0) += 1;
    }
    let ties: usize =
        count.iter().filter(|(n, _)| n.starts_with("ptap1_") || n.starts_with("ntap1_")).map(|(_, k)| k).sum();
    count.retain(|n, _| !n.starts_with("ptap1_") && !n.starts_with("ntap1_"));
    assert_eq!(count, expected_leaves(&d));
    assert_eq!((b.devices, b.ties, found.len()), (93, 7, 100));
    assert_eq!(ties, 7);

    for (i, (na, a)) in found.iter().enumerate() {
        for (nb, bb) in &found[i + 1..] {
            assert!(a.intersect(bb).is_none(), "{na} at {a:?} overlaps {nb} at {bb:?}");
        }
    }

    // Pins on Metal4 at the top edge, every port once; the LEF has them too
    let lib = GdsLibrary::load(&b.gds).unwrap();
    let top = lib.structs.iter().find(|s| s.name == BIAS_CELL).unwrap();
    let mut labels: Vec<String> = top
        .elems
        .iter()
        .filter_map(|e| match e {
            GdsElement::GdsTextElem(t) if Layer(t.layer, t.texttype) == label_of(M4) => Some(t.string.clone()),
            _ => None,
        })
        .collect();
    labels.sort();
    let mut ports: Vec<String> = net::BIAS_PORTS.iter().map(|p| p.to_string()).collect();
    ports.sort();
    assert_eq!(labels, ports);
    let lef = lef21::LefLibrary::open(&b.lef).unwrap();
    assert_eq!(lef.macros[0].pins.len(), 10);
}

#[test]
fn a_floorplan_that_leaves_out_or_invents_a_device_fails() {
    let dir = tempfile::tempdir().unwrap();
    let missing = record().replace(r#""XRFIX", "XRCT", "XRCB", "XRBR*","#, r#""XRCT", "XRCB", "XRBR*","#);
    assert_ne!(missing, record());
    let e = format!("{:#}", tile_into(dir.path(), &missing).unwrap_err());
    assert!(e.contains("no row for 1") && e.contains("XRFIX"), "{e}");

    let extra = record().replace(r#""XRCB", "XRBR*","#, r#""XRCB", "XRBR*", "XRBR_SPARE","#);
    assert_ne!(extra, record());
    let e = format!("{:#}", tile_into(dir.path(), &extra).unwrap_err());
    assert!(e.contains("XRBR_SPARE") && e.contains("names no device"), "{e}");

    let garbled = record().replace("mirror = \"alternate\"", "mirror = 3");
    let e = format!("{:#}", tile_into(dir.path(), &garbled).unwrap_err());
    assert!(e.contains("mirror"), "{e}");
}

#[test]
fn wiring_that_touches_another_net_is_caught() {
    let dir = tempfile::tempdir().unwrap();
    let mut cell = built(dir.path(), &record());
    bias::check_shorts(&cell).unwrap();

    // A Metal3 piece of vdd laid across a trunk of vb, in either order of the list
    let (_, trunk, _) = cell.shapes.iter().find(|(l, r, n)| *l == M3 && n == "vb" && r.w() > 5000).cloned().unwrap();
    let stray = (M3, Rect::new(trunk.x0 + 1000, trunk.y0 - 500, trunk.x0 + 1300, trunk.y1 + 500), "vdd".to_string());
    let mut first = cell.clone();
    first.shapes.insert(0, stray.clone());
    cell.shapes.push(stray);
    for c in [first, cell.clone()] {
        let e = bias::check_shorts(&c).unwrap_err().to_string();
        assert!(e.contains("vdd") && e.contains("vb"), "{e}");
    }
    cell.shapes.pop();

    // A piece of vb 0.1 um off its own trunk, and a Via2 0.3 um from another
    let mut notch = cell.clone();
    notch.shapes.push((M3, Rect::new(trunk.x0 + 1000, trunk.y1 + 100, trunk.x0 + 2000, trunk.y1 + 400), "vb".into()));
    let e = bias::check_shorts(&notch).unwrap_err().to_string();
    assert!(e.contains("notch"), "{e}");
    let (_, v2, net) = cell.shapes.iter().find(|(l, _, _)| *l == V2).cloned().unwrap();
    let mut cuts = cell.clone();
    cuts.shapes.push((V2, v2.shift(300, 0), net));
    let e = bias::check_shorts(&cuts).unwrap_err().to_string();
    assert!(e.contains("cuts"), "{e}");
}

#[test]
fn a_stale_net_record_is_refused() {
    // [size] m = 8 against a [net] derived for m = 9
    let dir = tempfile::tempdir().unwrap();
    let text = record().replace("[size]\nnx = 10\nm = 9\n", "[size]\nnx = 10\nm = 8\n");
    assert_ne!(text, record());
    let e = format!("{:#}", tile_into(dir.path(), &text).unwrap_err());
    assert!(e.contains("from_m"), "{e}");
}

fn inside(a: &Rect, b: &Rect) -> bool {
    b.x0 <= a.x0 && b.y0 <= a.y0 && a.x1 <= b.x1 && a.y1 <= b.y1
}

#[test]
fn a_mirrored_mim_row_keeps_every_topvia1_inside_topmetal1() {
    let dir = tempfile::tempdir().unwrap();
    let text = record().replace("\n    \"XRD_VB\", \"XCD_VB\", \"XRD_VCAS\", \"XCD_VCAS_*\",", "")
        + "\n[[layout.bias.row]]\nname = \"decap\"\ndevices = [\"XRD_VB\", \"XCD_VB\", \"XRD_VCAS\", \"XCD_VCAS_*\"]\nmirror = \"all\"\n";
    assert!(text.matches("\"XCD_VB\"").count() == 1, "the MIMs moved to a row of their own");
    let cell = built(dir.path(), &text);
    let tv1: Vec<Rect> = cell.shapes.iter().filter(|s| s.0 == TV1).map(|s| s.1).collect();
    assert_eq!(tv1.len(), 3);
    for v in &tv1 {
        assert!(
            cell.shapes.iter().any(|(l, r, _)| *l == TM1 && inside(&v.grow(420), r)),
            "TopVia1 {v:?} off TopMetal1"
        );
    }
}

#[test]
fn an_nmos_between_pmos_lies_in_no_nwell_and_a_well_needs_its_tie() {
    let dir = tempfile::tempdir().unwrap();
    let text = record()
        .replace(r#""ptap1:vss", "XINVN0", "XINVN1""#, r#""ptap1:vss", "XINVN1""#)
        .replace(r#""XINVP0", "XINVP1""#, r#""XINVP0", "XINVN0", "XINVP1""#);
    assert!(text.contains(r#""XINVP0", "XINVN0", "XINVP1""#));
    let cell = built(dir.path(), &text);
    let wells: Vec<Rect> = cell.shapes.iter().filter(|s| s.0 == Layer(31, 0)).map(|s| s.1).collect();
    let nmos = cell.placed.iter().find(|p| p.name == "XINVN0").unwrap();
    assert!(wells.iter().all(|w| w.intersect(&nmos.bbox).is_none()), "XINVN0 lies in an NWell");

    // PMOS with no ntap1 in their well: every tie of the row made a ptap1
    let bare = record().replace("\"ntap1:vdd\"", "\"ptap1:vss\"");
    assert_ne!(bare, record());
    let d = Design::parse(&bare).unwrap();
    let leaves = tile::draw_bias_leaves(&d, &Kit::open(&d.kit).unwrap(), &opts(dir.path())).unwrap();
    let e = match bias::build(&d, leaves) {
        Ok(_) => panic!("PMOS without an ntap1 were drawn"),
        Err(e) => format!("{e:#}"),
    };
    assert!(e.contains("holds no ntap1"), "{e}");
}

#[test]
fn a_gds_that_lost_a_leaf_cell_or_a_shape_fails_the_read_back() {
    let dir = tempfile::tempdir().unwrap();
    let cell = built(dir.path(), &record());
    let write = |lib: &GdsLibrary| {
        let mut bytes = vec![];
        lib.write(&mut bytes).unwrap();
        bytes
    };
    let lib = bias::gds_library(&cell).unwrap();
    bias::check_gds(&write(&lib), &cell).unwrap();

    let mut no_leaf = lib.clone();
    no_leaf.structs.remove(0);
    assert!(bias::check_gds(&write(&no_leaf), &cell).is_err());

    let mut no_shape = lib.clone();
    let top = no_shape.structs.iter_mut().find(|s| s.name == BIAS_CELL).unwrap();
    let i = top.elems.iter().position(|e| matches!(e, GdsElement::GdsBoundary(_))).unwrap();
    top.elems.remove(i);
    let e = bias::check_gds(&write(&no_shape), &cell).unwrap_err().to_string();
    assert!(e.contains("shapes"), "{e}");
}

#[test]
fn a_multi_finger_mos_is_refused() {
    let params: Vec<(String, String)> = [("w", "4.000u"), ("l", "0.500u"), ("ng", "2"), ("m", "1")]
        .iter()
        .map(|(k, v)| (k.to_string(), v.to_string()))
        .collect();
    let e = bias::leaf_args("sg13_hv_pmos", &params).unwrap_err().to_string();
    assert!(e.contains("ng = 2"), "{e}");
    let mut one = params.clone();
    one[2].1 = "1".into();
    assert_eq!(bias::leaf_args("sg13_hv_pmos", &one).unwrap(), ["w=4", "l=0.5", "ng=1"]);
    one[3].1 = "8".into();
    assert!(bias::leaf_args("sg13_hv_pmos", &one).unwrap_err().to_string().contains("m = 8"));
}
