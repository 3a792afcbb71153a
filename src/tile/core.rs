use super::array::{self, Array};
use super::bias::{self, BiasCell};
use super::current::layer_name;
use super::geom::*;
use super::leaf::Leaf as NpnLeaf;
use super::rules::*;
use crate::design::{Align, Bend, CoreLayout, CoreWire, Design, Orient};
use crate::net::{Probes, Subckt};
use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef};
use std::collections::{BTreeMap, BTreeSet};

pub const CORE_CELL: &str = "lna_core";

const PIN_DEPTH: i64 = 2000;
const CUT_MARGIN: i64 = 100; // metal beyond a Via1 to Via4 cut, every side
const TV1_MARGIN: i64 = 420; // TopMetal1 beyond a TopVia1 cut (TV1.d)
const M5_TV1_PAD: i64 = 620; // TopVia1 and TV1.c

/// Metals bottom up, and the cut above each.
const ORDER: [Layer; 6] = [M1, M2, M3, M4, M5, TM1];
const CUTS: [Layer; 5] = [V1, V2, V3, V4, TV1];

// ORIENTATION

// The matrix of an orientation: (x, y) goes to (a x + b y, c x + d y). GDS
// mirrors in y first and then turns anticlockwise.
type Matrix = [i64; 4];

const ORIENTS: [(Orient, Matrix, bool, i64); 8] = [
    (Orient::R0, [1, 0, 0, 1], false, 0),
    (Orient::R90, [0, -1, 1, 0], false, 90),
    (Orient::R180, [-1, 0, 0, -1], false, 180),
    (Orient::R270, [0, 1, -1, 0], false, 270),
    (Orient::MX, [1, 0, 0, -1], true, 0),
    (Orient::MXR90, [0, 1, 1, 0], true, 90),
    (Orient::MY, [-1, 0, 0, 1], true, 180),
    (Orient::MYR90, [0, -1, -1, 0], true, 270),
];

fn matrix(o: Orient) -> Matrix {
    ORIENTS.iter().find(|e| e.0 == o).expect("every orientation").1
}

fn orient_of(m: Matrix) -> Orient {
    ORIENTS.iter().find(|e| e.1 == m).expect("a product of orientations").0
}

fn apply(m: Matrix, (x, y): (i64, i64)) -> (i64, i64) {
    (m[0] * x + m[1] * y, m[2] * x + m[3] * y)
}

fn times(p: Matrix, q: Matrix) -> Matrix {
    [p[0] * q[0] + p[1] * q[2], p[0] * q[1] + p[1] * q[3], p[2] * q[0] + p[3] * q[2], p[2] * q[1] + p[3] * q[3]]
}

fn turn(o: Orient, r: &Rect) -> Rect {
    let m = matrix(o);
    let (a, b) = apply(m, (r.x0, r.y0));
    let (c, d) = apply(m, (r.x1, r.y1));
    Rect::new(a, b, c, d)
}

fn put(o: Orient, origin: (i64, i64), r: &Rect) -> Rect {
    turn(o, r).shift(origin.0, origin.1)
}

fn strans(o: Orient) -> Option<GdsStrans> {
    let &(_, _, reflected, angle) = ORIENTS.iter().find(|e| e.0 == o).expect("every orientation");
    (o != Orient::R0).then(|| GdsStrans {
        reflected,
        angle: (angle != 0).then_some(angle as f64),
        ..Default::default()
    })
}

fn orient_of_strans(s: &Option<GdsStrans>, what: &str) -> Result<Orient> {
    let Some(s) = s else { return Ok(Orient::R0) };
    if s.mag.is_some_and(|m| m != 1.0) || s.abs_mag || s.abs_angle {
        bail!("{what} is scaled");
    }
    let a = s.angle.unwrap_or(0.0);
    let quarter = [0.0, 90.0, 180.0, 270.0].iter().position(|q| *q == a);
    let Some(q) = quarter else { bail!("{what} is turned by {a} degrees") };
    let found = ORIENTS.iter().find(|e| e.2 == s.reflected && e.3 == 90 * q as i64).expect("every quarter");
    Ok(found.0)
}

// FLAT SHAPES

/// Every boundary of a cell and the cells below it, as bounding boxes in the cell's frame.
pub fn flat_shapes(structs: &[GdsStruct], name: &str) -> Result<Vec<(Layer, Rect)>> {
    let by_name: BTreeMap<&str, &GdsStruct> = structs.iter().map(|s| (s.name.as_str(), s)).collect();
    let mut out = vec![];
    fn walk(
        by_name: &BTreeMap<&str, &GdsStruct>,
        name: &str,
        o: Orient,
        at: (i64, i64),
        depth: usize,
        out: &mut Vec<(Layer, Rect)>,
    ) -> Result<()> {
        if depth > 8 {
            bail!("cell {name} is placed more than eight levels down");
        }
        let s = by_name.get(name).ok_or_else(|| anyhow!("no cell {name} in the library"))?;
        for e in &s.elems {
            match e {
                GdsElement::GdsBoundary(b) => {
                    out.push((Layer(b.layer, b.datatype), put(o, at, &super::device::bbox_of(&b.xy))))
                }
                GdsElement::GdsStructRef(r) => {
                    let child = orient_of_strans(&r.strans, &format!("an instance of {} in {name}", r.name))?;
                    let (x, y) = apply(matrix(o), (r.xy.x as i64, r.xy.y as i64));
                    let m = orient_of(times(matrix(o), matrix(child)));
                    walk(by_name, &r.name, m, (at.0 + x, at.1 + y), depth + 1, out)?;
                }
                GdsElement::GdsArrayRef(a) => bail!("cell {name} holds an array of {}", a.name),
                _ => {}
            }
        }
        Ok(())
    }
    walk(&by_name, name, Orient::R0, (0, 0), 0, &mut out)?;
    Ok(out)
}

fn rename(structs: &mut [GdsStruct], from: &str, to: &str) {
    for s in structs.iter_mut() {
        if s.name == from {
            s.name = to.into();
        }
        for e in s.elems.iter_mut() {
            if let GdsElement::GdsStructRef(r) = e {
                if r.name == from {
                    r.name = to.into();
                }
            }
        }
    }
}

// MACROS

/// A cell that the core places whole: an HBT array, a one-unit HBT cell or lna_bias.
#[derive(Debug, Clone)]
pub struct Macro {
    pub cell: String,
    pub structs: Vec<GdsStruct>, // the cell and every cell below it
    pub bbox: Rect,
    pub pins: Vec<(String, Layer, Vec<Rect>)>, // in the subcircuit's port order
    pub metal: BTreeMap<Layer, Rect>,          // bounding box of the metal on each layer
    pub array: Option<(array::Straps, usize)>, // an HBT array's straps and units
}

fn metal_boxes(shapes: &[(Layer, Rect)]) -> BTreeMap<Layer, Rect> {
    let mut out: BTreeMap<Layer, Rect> = BTreeMap::new();
    for (l, r) in shapes.iter().filter(|(l, _)| ORDER.contains(l)) {
        out.entry(*l).and_modify(|b| *b = b.union(r)).or_insert(*r);
    }
    out
}

fn macro_of(cell: &str, structs: Vec<GdsStruct>, pins: Vec<(String, Layer, Vec<Rect>)>) -> Result<Macro> {
    let shapes = flat_shapes(&structs, cell)?;
    let bbox = shapes.iter().map(|(_, r)| *r).reduce(|a, r| a.union(&r)).ok_or_else(|| anyhow!("{cell} is empty"))?;
    Ok(Macro { cell: cell.into(), metal: metal_boxes(&shapes), structs, bbox, pins, array: None })
}

/// An HBT array as the tiler drew it, under its own cell and leaf names.
pub fn array_macro(cell: &str, leaf_cell: &str, leaf: &NpnLeaf, array: &Array) -> Result<Macro> {
    let mut structs = super::gds_library(leaf, array).structs;
    rename(&mut structs, super::leaf::LEAF_CELL, leaf_cell);
    rename(&mut structs, super::TOP_CELL, cell);
    let pins = ["c", "b", "e", "vss"]
        .iter()
        .map(|n| {
            let p = array.pins.iter().find(|p| p.name == *n).ok_or_else(|| anyhow!("{cell} has no pin {n}"))?;
            Ok((n.to_string(), p.metal, p.rects.clone()))
        })
        .collect::<Result<_>>()?;
    let mut m = macro_of(cell, structs, pins)?;
    let units = array.placements.iter().filter(|p| p.role == super::array::Role::Unit).count();
    m.array = Some((array.straps.clone(), units));
    Ok(m)
}

pub fn bias_macro(cell: &BiasCell) -> Result<Macro> {
    let structs = bias::gds_library(cell)?.structs;
    let pins = cell
        .subckt
        .ports
        .iter()
        .map(|n| {
            let p = cell.pins.iter().find(|p| &p.name == n).ok_or_else(|| anyhow!("lna_bias has no pin {n}"))?;
            Ok((n.clone(), M4, vec![p.rect]))
        })
        .collect::<Result<_>>()?;
    macro_of(bias::BIAS_CELL, structs, pins)
}

/// The cell name of a one-unit HBT cell of `nx` stripes, and of its leaf.
pub fn single_names(nx: u32) -> (String, String) {
    (format!("npn_one_nx{nx}"), format!("npn_unit_nx{nx}"))
}

/// The record of a one-unit array of `nx` stripes: one row, the array's dummies and
/// ring, the units' tie rings at their closest pitch.
pub fn single_design(design: &Design, nx: u32, leaf: &NpnLeaf) -> Design {
    let mut d = design.clone();
    d.size.nx = nx;
    d.size.m = 1;
    d.layout.rows = 1;
    d.layout.pitch_x_um = (leaf.tie.w() - leaf.tie_width) as f64 / 1e3;
    d.layout.pitch_y_um = leaf.tie.h() as f64 / 1e3;
    d
}

// PLACEMENT

#[derive(Debug, Clone)]
pub struct Terminal {
    pub name: String,
    pub net: String,
    pub layer: Layer,
    pub rects: Vec<Rect>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Body {
    Device(usize), // into the core's leaves
    Macro(usize),  // into the core's macros
}

#[derive(Debug, Clone)]
pub struct Inst {
    pub name: String,
    pub body: Body,
    pub orient: Orient,
    pub origin: (i64, i64),
    pub bbox: Rect,
    pub terminals: Vec<Terminal>,
}

#[derive(Debug, Clone)]
pub struct Pin {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

#[derive(Debug, Clone)]
pub struct CoreCell {
    pub subckt: Subckt,
    pub leaves: Vec<bias::Leaf>,
    pub macros: Vec<Macro>,
    pub insts: Vec<Inst>,
    pub shapes: Vec<(Layer, Rect, String)>, // wires and cuts with their nets
    pub pins: Vec<Pin>,
    pub wires: Vec<DcWire>, // the table's wires, for the current check
    pub outline: Rect,
}

/// What a wire of the table joins, in the core's instances and wires.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Attach {
    Terminal(usize, usize),
    Wire(usize),
    Edge,
}

/// A drawn wire as the current check sees it.
#[derive(Debug, Clone)]
pub struct DcWire {
    pub what: String,
    pub net: String,
    pub ends: [Attach; 2],
    pub legs: Vec<(Layer, i64)>,                     // metal and narrower side of each leg
    pub stacks: Vec<(String, Vec<(Layer, usize)>)>, // where, and the cuts of each level
    pub feeds: Vec<(usize, usize, Rect)>,            // terminal and the span it is fed over
}

/// The kit devices of the core that are drawn by leaf scripts, and for each
/// instance its leaf (None for an array, lna_bias or an HBT).
pub fn leaves_of(cell: &Subckt) -> Result<(Vec<bias::Leaf>, Vec<Option<usize>>)> {
    let mut leaves: Vec<bias::Leaf> = vec![];
    let mut of = vec![];
    for d in &cell.insts {
        if ["npn_array", bias::BIAS_CELL, "npn13G2"].contains(&d.cell.as_str()) {
            of.push(None);
            continue;
        }
        let args = bias::leaf_args(&d.cell, &d.params).map_err(|e| anyhow!("{}: {e}", d.name))?;
        let name = bias::leaf_name(&d.cell, &args);
        let k = match leaves.iter().position(|l| l.name == name) {
            Some(k) => k,
            None => {
                leaves.push(bias::Leaf { name, script_args: args, device: None });
                leaves.len() - 1
            }
        };
        of.push(Some(k));
    }
    Ok((leaves, of))
}

fn nx_of(d: &crate::net::Inst) -> Result<u32> {
    let v = d.params.iter().find(|(k, _)| k.eq_ignore_ascii_case("nx")).map(|(_, v)| v.as_str());
    v.and_then(|v| v.parse().ok()).ok_or_else(|| anyhow!("{}: npn13G2 without a whole Nx", d.name))
}

/// The stripes of every HBT that the core holds as a one-unit cell.
pub fn single_nx(cell: &Subckt) -> Result<BTreeSet<u32>> {
    cell.insts.iter().filter(|d| d.cell == "npn13G2").map(nx_of).collect()
}

// A numbered series as in lna_bias
fn series(cell: &Subckt, prefix: &str) -> Vec<usize> {
    super::floorplan::series(cell, prefix).into_iter().map(|(_, i)| i).collect()
}

fn resolve(cell: &Subckt, entry: &str, what: &str) -> Result<Vec<usize>> {
    let found = match entry.strip_suffix('*') {
        Some(prefix) if !prefix.is_empty() => series(cell, prefix),
        Some(_) => vec![],
        None => cell.insts.iter().position(|d| d.name == entry).into_iter().collect(),
    };
    if found.is_empty() {
        bail!("{what}: {entry:?} names no device of {}", cell.name);
    }
    Ok(found)
}

/// Positions of every instance, from the floorplan's groups. Each group is a
/// row (or a column) and is placed against an instance of an earlier group.
pub fn place(floor: &CoreLayout, cell: &Subckt, sizes: &[Rect]) -> Result<Vec<(Orient, (i64, i64))>> {
    let nm = |um: f64| snap((um * 1000.0).round() as i64);
    let mut at: Vec<Option<(Orient, (i64, i64), Rect)>> = vec![None; cell.insts.len()];
    for (gi, p) in floor.place.iter().enumerate() {
        let what = format!("layout.core.place {}", gi + 1);
        let mut members = vec![];
        for entry in &p.devices {
            for i in resolve(cell, entry, &what)? {
                if at[i].is_some() || members.contains(&i) {
                    bail!("layout.core: {} is placed twice", cell.insts[i].name);
                }
                members.push(i);
            }
        }

        // The group in its own frame
        let gap = nm(p.gap_um.unwrap_or(floor.gap_um));
        let mut local = vec![];
        let mut run = 0;
        for &i in &members {
            let b = turn(p.orient, &sizes[i]);
            let (x, y) = if p.column { (0, run) } else { (run, 0) };
            local.push((i, (x - b.x0, y - b.y0)));
            run += if p.column { snap(b.h()) } else { snap(b.w()) } + gap;
        }
        let group = local
            .iter()
            .map(|&(i, o)| put(p.orient, o, &sizes[i]))
            .reduce(|a, r| a.union(&r))
            .expect("a group places a device");

        // Against the instance it names
        let relation = [("above", &p.above), ("below", &p.below), ("left_of", &p.left_of), ("right_of", &p.right_of)]
            .into_iter()
            .find_map(|(k, v)| v.as_ref().map(|v| (k, v.as_str())));
        let (dx, dy) = match relation {
            None => (-group.x0, -group.y0),
            Some((kind, other)) => {
                let j = cell
                    .insts
                    .iter()
                    .position(|d| d.name == other)
                    .ok_or_else(|| anyhow!("{what} is placed {kind} {other:?}, which names no device"))?;
                let Some((_, _, r)) = at[j] else {
                    bail!("{what} is placed {kind} {other}, which no earlier group places");
                };
                let along_x = |a: Option<Align>| -> Result<i64> {
                    Ok(match a.unwrap_or(Align::Left) {
                        Align::Left => r.x0 - group.x0,
                        Align::Right => r.x1 - group.x1,
                        Align::Centre => (r.x0 + r.x1) / 2 - (group.x0 + group.x1) / 2,
                        a => bail!("{what}: align {a:?} does not apply {kind} a device"),
                    })
                };
                let along_y = |a: Option<Align>| -> Result<i64> {
                    Ok(match a.unwrap_or(Align::Bottom) {
                        Align::Bottom => r.y0 - group.y0,
                        Align::Top => r.y1 - group.y1,
                        Align::Centre => (r.y0 + r.y1) / 2 - (group.y0 + group.y1) / 2,
                        a => bail!("{what}: align {a:?} does not apply {kind} a device"),
                    })
                };
                match kind {
                    "above" => (along_x(p.align)?, r.y1 + gap - group.y0),
                    "below" => (along_x(p.align)?, r.y0 - gap - group.y1),
                    "right_of" => (r.x1 + gap - group.x0, along_y(p.align)?),
                    _ => (r.x0 - gap - group.x1, along_y(p.align)?),
                }
            }
        };
        let shift = p.shift_um.map_or((0, 0), |s| (nm(s[0]), nm(s[1])));
        let (dx, dy) = (snap(dx + shift.0), snap(dy + shift.1));
        for (i, o) in local {
            let origin = (o.0 + dx, o.1 + dy);
            at[i] = Some((p.orient, origin, put(p.orient, origin, &sizes[i])));
        }
    }

    let missing: Vec<&str> =
        at.iter().zip(&cell.insts).filter(|(a, _)| a.is_none()).map(|(_, d)| d.name.as_str()).collect();
    if !missing.is_empty() {
        bail!("layout.core places {} of {}: {}", missing.len(), cell.name, missing.join(", "));
    }
    let placed: Vec<(Orient, (i64, i64), Rect)> = at.into_iter().map(|a| a.unwrap()).collect();
    for (i, a) in placed.iter().enumerate() {
        for (j, b) in placed.iter().enumerate().skip(i + 1) {
            if a.2.intersect(&b.2).is_some() {
                let um = |r: &Rect| format!("({:.2}, {:.2}) to ({:.2}, {:.2}) um", r.x0 as f64 / 1e3, r.y0 as f64 / 1e3, r.x1 as f64 / 1e3, r.y1 as f64 / 1e3);
                bail!("layout.core: {} at {} overlaps {} at {}", cell.insts[i].name, um(&a.2), cell.insts[j].name, um(&b.2));
            }
        }
    }
    Ok(placed.into_iter().map(|(o, at, _)| (o, at)).collect())
}

// WIRES

fn layer_named(name: &str, what: &str) -> Result<Layer> {
    METALS.iter().find(|(_, n)| *n == name).map(|(l, _)| *l).ok_or_else(|| {
        let names: Vec<&str> = METALS.iter().map(|(_, n)| *n).collect();
        anyhow!("{what}: layer {name:?} is none of {}", names.join(", "))
    })
}

fn level(l: Layer) -> usize {
    ORDER.iter().position(|m| *m == l).expect("a routing metal")
}

fn min_pad(l: Layer, below_tv1: bool) -> i64 {
    match l {
        M1 => PAD,
        M5 if below_tv1 => M5_TV1_PAD,
        TM1 => TM1_WIDTH,
        _ => STACK_PAD,
    }
}

fn around(r: &Rect, size: i64) -> Rect {
    let (cx, cy) = r.centre();
    let w = r.w().max(size);
    let h = r.h().max(size);
    let x0 = snap(cx - w / 2);
    let y0 = snap(cy - h / 2);
    Rect::new(x0, y0, x0 + snap(w + GRID - 1), y0 + snap(h + GRID - 1))
}

/// Cuts and pads joining layers `a` and `b` inside `region`. A region with no
/// room for a cut array on some level is an error that names `what`: a lone
/// cut there would carry the whole current of the wire.
pub fn stack(region: &Rect, a: Layer, b: Layer, what: &str) -> Result<Vec<(Layer, Rect)>> {
    let (lo, hi) = (level(a).min(level(b)), level(a).max(level(b)));
    let mut out = vec![];
    for k in lo..hi {
        let tv1 = CUTS[k] == TV1;
        // A strip as narrow as a resistor head keeps V1.c's 0.01 um across and the endcap's 0.05 along.
        let margin = |w: i64| if w >= V_SIZE + 2 * CUT_MARGIN { CUT_MARGIN } else { snap((w - V_SIZE) / 2).max(10) };
        let cuts = if tv1 {
            cut_array(region, TV1_SIZE, TV1_SPACE, TV1_MARGIN, TV1_MARGIN)
        } else {
            let (mx, my) = (margin(region.w()), margin(region.h()));
            let (mx, my) = if mx < CUT_MARGIN { (mx, my.max(50)) } else if my < CUT_MARGIN { (mx.max(50), my) } else { (mx, my) };
            array::via_cuts(region, mx, my)
        };
        if cuts.is_empty() {
            bail!(
                "{what}: no {} cut fits where it joins {} and {}, {:.3} x {:.3} um: widen the wire or its end",
                layer_name(CUTS[k]),
                layer_name(ORDER[k]),
                layer_name(ORDER[k + 1]),
                region.w() as f64 / 1e3,
                region.h() as f64 / 1e3
            );
        }
        out.extend(cuts.into_iter().map(|c| (CUTS[k], c)));
    }
    for m in ORDER.iter().take(hi).skip(lo + 1) {
        out.push((*m, around(region, min_pad(*m, *m == M5))));
    }
    Ok(out)
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Side {
    Left,
    Right,
    Bottom,
    Top,
}

#[derive(Debug, Clone)]
enum End {
    Terminal { inst: usize, term: usize, rect: Rect, layer: Layer },
    Wire { wire: usize, rect: Rect, layer: Layer },
    Edge(Side),
}

#[derive(Debug, Clone)]
struct Drawn {
    what: String,
    net: String,
    name: Option<String>,
    legs: Vec<(Layer, Rect)>,
    from: End,
    to: End,
}

fn span_overlap(a: (i64, i64), b: (i64, i64)) -> Option<(i64, i64)> {
    let (lo, hi) = (a.0.max(b.0), a.1.min(b.1));
    (lo < hi).then_some((lo, hi))
}

fn band(centre: i64, width: i64) -> (i64, i64) {
    let lo = snap(centre - width / 2);
    (lo, lo + snap(width))
}

/// The legs of a wire from rectangle `a` to rectangle `b`: one straight strap where
/// they face each other, else an L that leaves `a` along x (Bend::Xy) or along y.
fn legs(
    a: &Rect,
    b: &Rect,
    width: Option<i64>,
    offset: i64,
    bend: Option<Bend>,
    full: bool,
    what: &str,
) -> Result<Vec<Rect>> {
    let (ax, ay) = a.centre();
    let (bx, by) = b.centre();
    if full && bend.is_none() {
        // Across the whole of both ends, for the current of a resistor head
        if let Some(ov) = span_overlap((a.x0, a.x1), (b.x0, b.x1)) {
            let (x0, x1) = width.map_or((ov.0 + offset, ov.1 + offset), |w| band((ov.0 + ov.1) / 2 + offset, w));
            return Ok(vec![Rect::new(x0, a.y0.min(b.y0), x1, a.y1.max(b.y1))]);
        }
        if let Some(ov) = span_overlap((a.y0, a.y1), (b.y0, b.y1)) {
            let (y0, y1) = width.map_or((ov.0 + offset, ov.1 + offset), |w| band((ov.0 + ov.1) / 2 + offset, w));
            return Ok(vec![Rect::new(a.x0.min(b.x0), y0, a.x1.max(b.x1), y1)]);
        }
    }
    let place = |ov: (i64, i64)| match width {
        Some(w) => band((ov.0 + ov.1) / 2 + offset, w),
        None => (ov.0 + offset, ov.1 + offset),
    };
    if let Some(ov) = span_overlap((a.x0, a.x1), (b.x0, b.x1)).filter(|_| bend.is_none()) {
        let (x0, x1) = place(ov);
        return Ok(vec![Rect::new(x0, ay.min(by), x1, ay.max(by))]);
    }
    if let Some(ov) = span_overlap((a.y0, a.y1), (b.y0, b.y1)).filter(|_| bend.is_none()) {
        let (y0, y1) = place(ov);
        return Ok(vec![Rect::new(ax.min(bx), y0, ax.max(bx), y1)]);
    }
    let w = width.ok_or_else(|| anyhow!("{what}: its ends do not face each other, so it needs width_um and bend"))?;
    let bend = bend.ok_or_else(|| anyhow!("{what}: its ends do not face each other, so it needs bend"))?;
    // With `full` each leg runs across the whole of its end, not to its centre,
    // so that the cuts there take the end's whole length.
    let (a_lo, a_hi, b_lo, b_hi) = match (full, bend) {
        (false, Bend::Xy) => (ax, ax, by, by),
        (false, Bend::Yx) => (ay, ay, bx, bx),
        (true, Bend::Xy) => (a.x0, a.x1, b.y0, b.y1),
        (true, Bend::Yx) => (a.y0, a.y1, b.x0, b.x1),
    };
    Ok(match bend {
        Bend::Xy => {
            let (y0, y1) = band(ay, w);
            let (x0, x1) = band(bx, w);
            let first = Rect::new(a_lo.min(x0), y0, a_hi.max(x1), y1);
            vec![first, Rect::new(x0, b_lo.min(y0), x1, b_hi.max(y1))]
        }
        Bend::Yx => {
            let (x0, x1) = band(ax, w);
            let (y0, y1) = band(by, w);
            let first = Rect::new(x0, a_lo.min(y0), x1, a_hi.max(y1));
            vec![first, Rect::new(b_lo.min(x0), y0, b_hi.max(x1), y1)]
        }
    })
}

// With `full` the leg runs across the whole of `a`, to its far side.
fn edge_leg(a: &Rect, side: Side, width: Option<i64>, offset: i64, outline: &Rect, full: bool) -> Rect {
    let (ax, ay) = a.centre();
    match side {
        Side::Left | Side::Right => {
            let (y0, y1) = width.map_or((a.y0 + offset, a.y1 + offset), |w| band(ay + offset, w));
            let far = match (full, side) {
                (false, _) => ax,
                (true, Side::Left) => a.x1,
                (true, _) => a.x0,
            };
            let x = if side == Side::Left { outline.x0 } else { outline.x1 };
            Rect::new(x, y0, far, y1)
        }
        Side::Bottom | Side::Top => {
            let (x0, x1) = width.map_or((a.x0 + offset, a.x1 + offset), |w| band(ax + offset, w));
            let far = match (full, side) {
                (false, _) => ay,
                (true, Side::Bottom) => a.y1,
                (true, _) => a.y0,
            };
            let y = if side == Side::Bottom { outline.y0 } else { outline.y1 };
            Rect::new(x0, y, x1, far)
        }
    }
}

fn pin_of_leg(leg: &Rect, side: Side) -> Rect {
    match side {
        Side::Left => Rect::new(leg.x0, leg.y0, leg.x0 + PIN_DEPTH, leg.y1),
        Side::Right => Rect::new(leg.x1 - PIN_DEPTH, leg.y0, leg.x1, leg.y1),
        Side::Bottom => Rect::new(leg.x0, leg.y0, leg.x1, leg.y0 + PIN_DEPTH),
        Side::Top => Rect::new(leg.x0, leg.y1 - PIN_DEPTH, leg.x1, leg.y1),
    }
}

// BUILD

/// The core's instances from the netlist, placed by the floorplan, and wired by its table.
pub fn build(design: &Design, leaves: Vec<bias::Leaf>, macros: Vec<Macro>) -> Result<CoreCell> {
    let n = design.net.as_ref().ok_or_else(|| anyhow!("the record has no [net]: `sura net` derives it"))?;
    let floor = design.core_layout()?;
    let cell = crate::net::lna_core(design, n, Probes::default())?;
    let (names, leaf_of) = leaves_of(&cell)?;
    if names.iter().map(|l| &l.name).ne(leaves.iter().map(|l| &l.name)) {
        bail!("the drawn leaves are not the ones that lna_core needs");
    }
    let macro_index = |d: &crate::net::Inst| -> Result<usize> {
        let want = match d.cell.as_str() {
            "npn13G2" => single_names(nx_of(d)?).0,
            c => c.to_string(),
        };
        macros.iter().position(|m| m.cell == want).ok_or_else(|| anyhow!("{}: no drawn cell {want}", d.name))
    };

    // Bodies and their outlines
    let mut bodies = vec![];
    let mut sizes = vec![];
    for (i, d) in cell.insts.iter().enumerate() {
        let body = match leaf_of[i] {
            Some(k) => Body::Device(k),
            None => Body::Macro(macro_index(d)?),
        };
        sizes.push(match body {
            Body::Device(k) => leaves[k].device.as_ref().ok_or_else(|| anyhow!("leaf {} not drawn", leaves[k].name))?.bbox,
            Body::Macro(k) => macros[k].bbox,
        });
        bodies.push(body);
    }
    let placed = place(floor, &cell, &sizes)?;

    // Terminals in the core's frame
    let mut insts = vec![];
    for (i, d) in cell.insts.iter().enumerate() {
        let (o, at) = placed[i];
        let terminals: Vec<Terminal> = match bodies[i] {
            Body::Device(k) => {
                let leaf = leaves[k].device.as_ref().unwrap();
                leaf.terminals
                    .iter()
                    .zip(&d.nets)
                    .map(|(t, net)| Terminal {
                        name: t.name.clone(),
                        net: net.clone(),
                        layer: t.layer,
                        rects: vec![put(o, at, &t.rect)],
                    })
                    .collect()
            }
            Body::Macro(k) => macros[k]
                .pins
                .iter()
                .zip(&d.nets)
                .map(|((name, layer, rects), net)| Terminal {
                    name: name.clone(),
                    net: net.clone(),
                    layer: *layer,
                    rects: rects.iter().map(|r| put(o, at, r)).collect(),
                })
                .collect(),
        };
        insts.push(Inst { name: d.name.clone(), body: bodies[i], orient: o, origin: at, bbox: put(o, at, &sizes[i]), terminals });
    }

    // Wires between terminals and to other wires, then the outline, then the wires to the edge
    let nm = |um: f64| snap((um * 1000.0).round() as i64);
    // A wire to the edge, or to or from a wire that waits for the outline, waits for it too.
    let mut late: BTreeSet<&str> = BTreeSet::new();
    let waits: Vec<bool> = floor
        .wire
        .iter()
        .map(|w| {
            let named = |e: &str| e.strip_prefix("wire:").is_some_and(|n| late.contains(n));
            let wait = w.to.starts_with("edge:") || named(&w.to) || named(&w.from);
            if let (true, Some(n)) = (wait, &w.name) {
                late.insert(n.as_str());
            }
            wait
        })
        .collect();
    let mut drawn: Vec<Drawn> = vec![];
    let draw = |wi: usize, drawn: &mut Vec<Drawn>, outline: Option<&Rect>| -> Result<()> {
        let w = &floor.wire[wi];
        let what = format!("layout.core.wire {} ({} from {} to {})", wi + 1, w.net, w.from, w.to);
        let to = match w.to.strip_prefix("edge:") {
            Some("left") => Some(End::Edge(Side::Left)),
            Some("right") => Some(End::Edge(Side::Right)),
            Some("bottom") => Some(End::Edge(Side::Bottom)),
            Some("top") => Some(End::Edge(Side::Top)),
            Some(s) => bail!("{what}: edge:{s} is no side (left, right, bottom, top)"),
            None => None,
        };
        for from in ends_from(&cell, w, &insts, drawn, &what)? {
            let to = match &to {
                Some(e) => e.clone(),
                None => end_of(&w.to, &insts, drawn, &w.net, &what)?,
            };
            let d = wire(w, from, to, outline, &what)?;
            drawn.push(d);
        }
        Ok(())
    };
    for wi in (0..floor.wire.len()).filter(|&i| !waits[i]) {
        draw(wi, &mut drawn, None)?;
    }
    let mut bbox = insts.iter().map(|i| i.bbox).reduce(|a, r| a.union(&r)).expect("the core places a device");
    for d in &drawn {
        for (_, r) in &d.legs {
            bbox = bbox.union(r);
        }
    }
    let outline = bbox.grow(nm(floor.margin_um));
    for wi in (0..floor.wire.len()).filter(|&i| waits[i]) {
        draw(wi, &mut drawn, Some(&outline))?;
    }

    // Shapes: legs, the cuts at each end and at each bend
    let mut shapes: Vec<(Layer, Rect, String)> = vec![];
    let mut pins = vec![];
    let mut wires = vec![];
    for d in &drawn {
        let mut dc = DcWire {
            what: d.what.clone(),
            net: d.net.clone(),
            ends: [attach(&d.from), attach(&d.to)],
            legs: d.legs.iter().map(|(l, r)| (*l, r.w().min(r.h()))).collect(),
            stacks: vec![],
            feeds: vec![],
        };
        for (l, r) in &d.legs {
            shapes.push((*l, *r, d.net.clone()));
        }
        if d.legs.len() == 2 && d.legs[0].0 != d.legs[1].0 {
            let corner = d.legs[0].1.intersect(&d.legs[1].1).expect("the legs of an L meet");
            let cuts = stack(&corner, d.legs[0].0, d.legs[1].0, &d.what)?;
            dc.stacks.push(("at its bend".into(), cut_counts(&cuts)));
            for (l, r) in cuts {
                shapes.push((l, r, d.net.clone()));
            }
        }
        for (end, leg) in [(&d.from, d.legs[0]), (&d.to, *d.legs.last().unwrap())] {
            match end {
                End::Terminal { rect, layer, .. } | End::Wire { rect, layer, .. } => {
                    let region = leg.1.intersect(rect).ok_or_else(|| {
                        anyhow!("a wire of {} does not reach its end at {rect:?}: move a device or widen the wire", d.net)
                    })?;
                    let mut feed = region;
                    if *layer != leg.0 {
                        let cuts = stack(&region, *layer, leg.0, &d.what)?;
                        dc.stacks.push((format!("at {}", end_name(end, &insts, &drawn)), cut_counts(&cuts)));
                        let first = CUTS[level(*layer).min(level(leg.0))];
                        feed = cuts.iter().filter(|(l, _)| *l == first).map(|(_, r)| *r).reduce(|a, r| a.union(&r)).unwrap_or(region);
                        for (l, r) in cuts {
                            shapes.push((l, r, d.net.clone()));
                        }
                    }
                    if let End::Terminal { inst, term, .. } = end {
                        dc.feeds.push((*inst, *term, feed));
                    }
                }
                End::Edge(side) => {
                    if !cell.ports.contains(&d.net) {
                        bail!("a wire of {} goes to the edge, but {} is no port of {}", d.net, d.net, cell.name);
                    }
                    pins.push(Pin { name: d.net.clone(), layer: leg.0, rect: pin_of_leg(&leg.1, *side) });
                }
            }
        }
        wires.push(dc);
    }
    for p in &cell.ports {
        let k = pins.iter().filter(|q| &q.name == p).count();
        if k != 1 {
            bail!("port {p} of {} has {k} wires to the edge in layout.core, not one", cell.name);
        }
    }
    connected(&cell, &insts, &drawn)?;
    check_wires(&insts, &leaves, &shapes)?;

    // Lower left at the origin
    let (dx, dy) = (-outline.x0, -outline.y0);
    for i in insts.iter_mut() {
        i.origin = (i.origin.0 + dx, i.origin.1 + dy);
        i.bbox = i.bbox.shift(dx, dy);
        for t in i.terminals.iter_mut() {
            t.rects = t.rects.iter().map(|r| r.shift(dx, dy)).collect();
        }
    }
    for s in shapes.iter_mut() {
        s.1 = s.1.shift(dx, dy);
    }
    for p in pins.iter_mut() {
        p.rect = p.rect.shift(dx, dy);
    }
    for w in wires.iter_mut() {
        for f in w.feeds.iter_mut() {
            f.2 = f.2.shift(dx, dy);
        }
    }
    Ok(CoreCell { subckt: cell, leaves, macros, insts, shapes, pins, wires, outline: outline.shift(dx, dy) })
}

fn attach(end: &End) -> Attach {
    match end {
        End::Terminal { inst, term, .. } => Attach::Terminal(*inst, *term),
        End::Wire { wire, .. } => Attach::Wire(*wire),
        End::Edge(_) => Attach::Edge,
    }
}

fn end_name(end: &End, insts: &[Inst], drawn: &[Drawn]) -> String {
    match end {
        End::Terminal { inst, term, .. } => format!("{}.{}", insts[*inst].name, insts[*inst].terminals[*term].name),
        End::Wire { wire, .. } => format!("wire:{}", drawn[*wire].name.as_deref().unwrap_or("?")),
        End::Edge(_) => "the edge".into(),
    }
}

fn cut_counts(shapes: &[(Layer, Rect)]) -> Vec<(Layer, usize)> {
    CUTS.iter()
        .map(|c| (*c, shapes.iter().filter(|(l, _)| l == c).count()))
        .filter(|(_, k)| *k > 0)
        .collect()
}

// The ends a wire leaves from: one, or every part of a series (PREFIX*.TERMINAL)
fn ends_from(cell: &Subckt, w: &CoreWire, insts: &[Inst], drawn: &[Drawn], what: &str) -> Result<Vec<End>> {
    match w.from.split_once('.') {
        Some((prefix, term)) if prefix.ends_with('*') && !w.from.starts_with("wire:") => resolve(cell, prefix, what)?
            .into_iter()
            .map(|i| end_of(&format!("{}.{term}", insts[i].name), insts, drawn, &w.net, what))
            .collect(),
        _ => Ok(vec![end_of(&w.from, insts, drawn, &w.net, what)?]),
    }
}

fn end_of(spec: &str, insts: &[Inst], drawn: &[Drawn], net: &str, what: &str) -> Result<End> {
    if let Some(name) = spec.strip_prefix("wire:") {
        let (wire, d) = drawn
            .iter()
            .enumerate()
            .find(|(_, d)| d.name.as_deref() == Some(name))
            .ok_or_else(|| anyhow!("{what}: no earlier wire is named {name}"))?;
        if d.net != net {
            bail!("{what}: wire {name} is on net {}, not {net}", d.net);
        }
        let (layer, rect) = *d.legs.last().unwrap();
        return Ok(End::Wire { wire, rect, layer });
    }
    let (inst, term) = spec.split_once('.').ok_or_else(|| anyhow!("{what}: {spec:?} is no INSTANCE.TERMINAL"))?;
    let (term, piece) = match term.split_once('#') {
        Some((t, k)) => (t, Some(k.parse::<usize>().map_err(|_| anyhow!("{what}: {spec:?} has no piece number"))?)),
        None => (term, None),
    };
    let i = insts.iter().position(|d| d.name == inst).ok_or_else(|| anyhow!("{what}: {inst:?} names no device"))?;
    let t = insts[i].terminals.iter().position(|t| t.name == term).ok_or_else(|| {
        let names: Vec<&str> = insts[i].terminals.iter().map(|t| t.name.as_str()).collect();
        anyhow!("{what}: {inst} has no terminal {term:?} (it has {})", names.join(", "))
    })?;
    let terminal = &insts[i].terminals[t];
    if terminal.net != net {
        bail!("{what}: {inst}.{term} is on net {}, not {net}", terminal.net);
    }
    let rect = match piece {
        Some(k) => *terminal.rects.get(k).ok_or_else(|| anyhow!("{what}: {inst}.{term} has no piece {k}"))?,
        None if terminal.rects.len() == 1 => terminal.rects[0],
        None => bail!("{what}: {inst}.{term} is in {} pieces: name one as {spec}#K", terminal.rects.len()),
    };
    Ok(End::Terminal { inst: i, term: t, rect, layer: terminal.layer })
}

fn wire(w: &CoreWire, from: End, to: End, outline: Option<&Rect>, what: &str) -> Result<Drawn> {
    let nm = |um: f64| snap((um * 1000.0).round() as i64);
    let layer = layer_named(&w.layer, what)?;
    let second = w.layer2.as_deref().map(|l| layer_named(l, what)).transpose()?;
    let width = w.width_um.map(nm);
    let offset = w.offset_um.map_or(0, nm);
    let rect_of = |e: &End| match e {
        End::Terminal { rect, .. } | End::Wire { rect, .. } => Some(*rect),
        End::Edge(_) => None,
    };
    let a = rect_of(&from).ok_or_else(|| anyhow!("{what}: a wire cannot leave from an edge"))?;
    let rects = match (&to, outline) {
        (End::Edge(side), Some(outline)) => match w.bend {
            None => vec![edge_leg(&a, *side, width, offset, outline, w.full)],
            Some(bend) => {
                // An L: the first leg runs run_um across the edge's direction, the second to the edge
                let w_nm = width.ok_or_else(|| anyhow!("{what}: an L to the edge needs width_um"))?;
                let run = w.run_um.map(nm).ok_or_else(|| anyhow!("{what}: an L to the edge needs run_um"))?;
                let (ax, ay) = a.centre();
                let first = match (bend, side) {
                    (Bend::Yx, Side::Left | Side::Right) => {
                        let (x0, x1) = band(ax, w_nm);
                        let (y0, y1) = band(ay + run, w_nm);
                        Rect::new(x0, ay.min(y0), x1, ay.max(y1))
                    }
                    (Bend::Xy, Side::Bottom | Side::Top) => {
                        let (y0, y1) = band(ay, w_nm);
                        let (x0, x1) = band(ax + run, w_nm);
                        Rect::new(ax.min(x0), y0, ax.max(x1), y1)
                    }
                    _ => bail!("{what}: bend {bend:?} runs along the edge it goes to"),
                };
                let corner = match bend {
                    Bend::Yx => Rect::new(first.x0, band(ay + run, w_nm).0, first.x1, band(ay + run, w_nm).1),
                    Bend::Xy => Rect::new(band(ax + run, w_nm).0, first.y0, band(ax + run, w_nm).1, first.y1),
                };
                vec![first, edge_leg(&corner, *side, Some(w_nm), 0, outline, false).union(&corner)]
            }
        },
        (End::Edge(_), None) => bail!("{what}: the outline is not known yet"),
        _ => legs(&a, &rect_of(&to).unwrap(), width, offset, w.bend, w.full, what)?,
    };
    if let Some(r) = rects.iter().find(|r| r.w() <= 0 || r.h() <= 0) {
        bail!("{what}: a leg of no width at {r:?}");
    }
    if second.is_some() && rects.len() == 1 {
        bail!("{what}: layer2 is for an L, and this wire is straight");
    }
    let legs: Vec<(Layer, Rect)> =
        rects.iter().enumerate().map(|(k, r)| (if k == 1 { second.unwrap_or(layer) } else { layer }, *r)).collect();
    for (l, r) in &legs {
        let least = if *l == TM1 { TM1_WIDTH } else { 200 };
        if r.w().min(r.h()) < least {
            bail!("{what}: a leg {:.3} um wide, under the {:.2} um that {l:?} needs", r.w().min(r.h()) as f64 / 1e3, least as f64 / 1e3);
        }
    }
    Ok(Drawn { what: what.to_string(), net: w.net.clone(), name: w.name.clone(), legs, from, to })
}

/// Every terminal of a net joined to the others by the table's wires.
fn connected(cell: &Subckt, insts: &[Inst], drawn: &[Drawn]) -> Result<()> {
    let mut index: BTreeMap<(usize, usize), usize> = BTreeMap::new();
    for (i, inst) in insts.iter().enumerate() {
        for t in 0..inst.terminals.len() {
            let k = index.len();
            index.insert((i, t), k);
        }
    }
    let base = index.len();
    let mut parent: Vec<usize> = (0..base + drawn.len()).collect();
    fn root(p: &mut [usize], mut k: usize) -> usize {
        while p[k] != k {
            p[k] = p[p[k]];
            k = p[k];
        }
        k
    }
    let join = |p: &mut Vec<usize>, a: usize, b: usize| {
        let (ra, rb) = (root(p, a), root(p, b));
        p[ra] = rb;
    };
    for (w, d) in drawn.iter().enumerate() {
        for end in [&d.from, &d.to] {
            match end {
                End::Terminal { inst, term, .. } => join(&mut parent, base + w, index[&(*inst, *term)]),
                End::Wire { wire, .. } => join(&mut parent, base + w, base + wire),
                End::Edge(_) => {}
            }
        }
    }
    let mut nets: BTreeMap<&str, Vec<(usize, usize)>> = BTreeMap::new();
    for (i, inst) in insts.iter().enumerate() {
        for (t, term) in inst.terminals.iter().enumerate() {
            nets.entry(term.net.as_str()).or_default().push((i, t));
        }
    }
    for (net, ts) in nets {
        if ts.len() < 2 {
            continue;
        }
        let first = root(&mut parent, index[&ts[0]]);
        let apart: Vec<String> = ts
            .iter()
            .filter(|k| root(&mut parent, index[k]) != first)
            .map(|&(i, t)| format!("{}.{}", insts[i].name, insts[i].terminals[t].name))
            .collect();
        if !apart.is_empty() {
            let (i, t) = ts[0];
            bail!(
                "layout.core wires net {net} of {} in pieces: {} is not joined to {}.{}",
                cell.name,
                apart.join(", "),
                insts[i].name,
                insts[i].terminals[t].name
            );
        }
    }
    Ok(())
}

// CHECKS

const MIM: Layer = Layer(36, 0);

/// Wiring of one net closer than its layer's spacing to wiring or a terminal of
/// another net, and any cut or foreign plate metal over a MIM. A moved device can
/// bring a wire of the table onto another net, which only LVS would see.
pub fn check_wires(insts: &[Inst], leaves: &[bias::Leaf], shapes: &[(Layer, Rect, String)]) -> Result<()> {
    let mut found = vec![];
    let metal: Vec<&(Layer, Rect, String)> = shapes.iter().filter(|(l, _, _)| space_of(*l).is_some()).collect();
    for (i, (l, a, na)) in metal.iter().enumerate() {
        let space = space_of(*l).unwrap();
        for (m, b, nb) in &metal[i + 1..] {
            if m == l && na != nb && a.grow(space).intersect(b).is_some() {
                found.push(format!("{l:?} of {na} at {a:?} and of {nb} at {b:?}"));
            }
        }
        for inst in insts {
            for t in inst.terminals.iter().filter(|t| t.layer == *l && &t.net != na) {
                if let Some(r) = t.rects.iter().find(|r| a.grow(space).intersect(r).is_some()) {
                    found.push(format!("{l:?} of {na} at {a:?} and {}.{} of {} at {r:?}", inst.name, t.name, t.net));
                }
            }
        }
    }

    // MIMs: only their own plates' nets over them, and no cut
    for inst in insts {
        let Body::Device(k) = inst.body else { continue };
        let Some(leaf) = leaves[k].device.as_ref() else { continue };
        if leaf.kind != "cap_cmim" {
            continue;
        }
        let (top, bottom) = (&inst.terminals[0].net, &inst.terminals[1].net);
        for (_, mim) in leaf.shapes.iter().filter(|(l, _)| *l == MIM) {
            let mim = put(inst.orient, inst.origin, mim);
            for (l, r, net) in shapes.iter().filter(|(_, r, _)| r.intersect(&mim).is_some()) {
                let bad = match *l {
                    TM1 => net != top,
                    M5 => net != bottom,
                    V4 | TV1 => true,
                    _ => false,
                };
                if bad {
                    found.push(format!("{l:?} of {net} at {r:?} over the MIM of {}", inst.name));
                }
            }
        }
    }
    if !found.is_empty() {
        let n = found.len();
        found.truncate(6);
        bail!("{CORE_CELL}: {n} places where a wire of layout.core comes too close to another net:\n  {}", found.join("\n  "));
    }
    Ok(())
}

// GDS AND LEF

pub fn gds_library(core: &CoreCell) -> Result<GdsLibrary> {
    use super::{boundary, pin_label};
    let mut lib = GdsLibrary::new("sura");
    let mut seen: BTreeSet<String> = BTreeSet::new();
    let mut push = |lib: &mut GdsLibrary, s: GdsStruct| {
        if seen.insert(s.name.clone()) {
            lib.structs.push(s);
        }
    };
    for m in &core.macros {
        for s in &m.structs {
            push(&mut lib, s.clone());
        }
    }
    for l in &core.leaves {
        let mut s = l.device.as_ref().ok_or_else(|| anyhow!("the leaf {} was not drawn", l.name))?.cell.clone();
        s.name = l.name.clone();
        push(&mut lib, s);
    }
    let mut top = GdsStruct::new(CORE_CELL);
    for i in &core.insts {
        let name = match i.body {
            Body::Device(k) => core.leaves[k].name.clone(),
            Body::Macro(k) => core.macros[k].cell.clone(),
        };
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name,
            xy: GdsPoint::new(i.origin.0 as i32, i.origin.1 as i32),
            strans: strans(i.orient),
            ..Default::default()
        }));
    }
    for (l, r, _) in &core.shapes {
        top.elems.push(boundary(*l, r));
    }
    for p in &core.pins {
        top.elems.push(boundary(pin_of(p.layer), &p.rect));
        top.elems.push(pin_label(&p.name, p.layer, &p.rect));
    }
    if lib.structs.iter().any(|s| s.name == CORE_CELL) {
        bail!("a cell below lna_core is named {CORE_CELL}");
    }
    lib.structs.push(top);
    Ok(lib)
}

// A wire's metal off its pin, for the obstructions
fn off_pin(r: &Rect, pin: &Rect) -> Option<Rect> {
    if r.intersect(pin).is_none() {
        return Some(*r);
    }
    let keep = if pin.x0 > r.x0 && pin.x0 < r.x1 {
        Rect::new(r.x0, r.y0, pin.x0, r.y1)
    } else if pin.x1 < r.x1 && pin.x1 > r.x0 {
        Rect::new(pin.x1, r.y0, r.x1, r.y1)
    } else if pin.y0 > r.y0 && pin.y0 < r.y1 {
        Rect::new(r.x0, r.y0, r.x1, pin.y0)
    } else if pin.y1 < r.y1 && pin.y1 > r.y0 {
        Rect::new(r.x0, pin.y1, r.x1, r.y1)
    } else {
        return None;
    };
    Some(keep)
}

pub fn lef(core: &CoreCell) -> Result<String> {
    use super::lef::{block, geometries, port_pin, text_of};

    // Obstructions: the metal of every instance by layer, and the wiring off the pins
    let mut obs: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
    for i in &core.insts {
        let boxes: BTreeMap<Layer, Rect> = match i.body {
            Body::Macro(k) => core.macros[k].metal.clone(),
            Body::Device(k) => metal_boxes(&core.leaves[k].device.as_ref().unwrap().shapes),
        };
        for (l, r) in boxes {
            obs.entry(l).or_default().push(put(i.orient, i.origin, &r));
        }
    }
    for (l, r, net) in &core.shapes {
        if !ORDER.contains(l) {
            continue;
        }
        let kept = match core.pins.iter().find(|p| &p.name == net && p.layer == *l && p.rect.intersect(r).is_some()) {
            Some(p) => off_pin(r, &p.rect),
            None => Some(*r),
        };
        if let Some(k) = kept {
            obs.entry(*l).or_default().push(k);
        }
    }

    let mut m = block(CORE_CELL, &core.outline);
    m.pins = core.pins.iter().map(|p| port_pin(&p.name, p.layer, &p.rect)).collect();
    for (l, rects) in &obs {
        m.obs.push(geometries(*l, rects));
    }
    text_of(m)
}

// READ BACK

/// The written GDS holds one top cell, every instance exactly once as placed, no
/// two instances overlapping, and one label for every port on a pin at the outline.
pub fn check_gds(bytes: &[u8], core: &CoreCell) -> Result<()> {
    let lib = GdsLibrary::from_bytes(bytes.to_vec())
        .map_err(|e| anyhow!("the GDS of {CORE_CELL} does not read back: {e:?}"))?;
    let placed: BTreeSet<&str> = lib
        .structs
        .iter()
        .flat_map(|s| s.elems.iter())
        .filter_map(|e| match e {
            GdsElement::GdsStructRef(r) => Some(r.name.as_str()),
            _ => None,
        })
        .collect();
    let tops: Vec<&str> = lib.structs.iter().map(|s| s.name.as_str()).filter(|n| !placed.contains(n)).collect();
    if tops != [CORE_CELL] {
        bail!("the GDS of {CORE_CELL} has the top cells {}, not {CORE_CELL} alone", tops.join(", "));
    }
    let top = lib.structs.iter().find(|s| s.name == CORE_CELL).unwrap();

    // Instances
    let mut found: Vec<(String, (i64, i64), Orient)> = vec![];
    for e in &top.elems {
        match e {
            GdsElement::GdsStructRef(r) => {
                let o = orient_of_strans(&r.strans, &format!("an instance of {} in {CORE_CELL}", r.name))?;
                found.push((r.name.clone(), (r.xy.x as i64, r.xy.y as i64), o));
            }
            GdsElement::GdsArrayRef(a) => bail!("{CORE_CELL} holds an array of {}", a.name),
            _ => {}
        }
    }
    let cell_of = |i: &Inst| match i.body {
        Body::Device(k) => core.leaves[k].name.clone(),
        Body::Macro(k) => core.macros[k].cell.clone(),
    };
    for i in &core.insts {
        let key = (cell_of(i), i.origin, i.orient);
        let k = found.iter().filter(|f| **f == key).count();
        if k != 1 {
            bail!("{} is found {k} times in the GDS of {CORE_CELL}, not once", i.name);
        }
    }
    if found.len() != core.insts.len() {
        bail!("the GDS of {CORE_CELL} holds {} instances for {} devices", found.len(), core.insts.len());
    }
    let mut boxes = vec![];
    for (name, at, o) in &found {
        let shapes = flat_shapes(&lib.structs, name).with_context(|| format!("in the GDS of {CORE_CELL}"))?;
        let b = shapes.iter().map(|(_, r)| *r).reduce(|a, r| a.union(&r)).ok_or_else(|| anyhow!("{name} is empty"))?;
        boxes.push((name.clone(), put(*o, *at, &b)));
    }
    for (i, (na, a)) in boxes.iter().enumerate() {
        for (nb, b) in &boxes[i + 1..] {
            if a.intersect(b).is_some() {
                bail!("in the GDS of {CORE_CELL}, {na} at {a:?} overlaps {nb} at {b:?}");
            }
        }
    }

    // Pins at the outline
    let outline = core.outline;
    let all = flat_shapes(&lib.structs, CORE_CELL)?;
    if let Some((l, r)) = all.iter().find(|(_, r)| r.intersect(&outline) != Some(*r)) {
        bail!("in the GDS of {CORE_CELL}, a shape of layer {l:?} at {r:?} lies outside the outline {outline:?}");
    }
    for port in &core.subckt.ports {
        let labels: Vec<(Layer, i64, i64)> = top
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsTextElem(t) if &t.string == port => {
                    Some((Layer(t.layer, t.texttype), t.xy.x as i64, t.xy.y as i64))
                }
                _ => None,
            })
            .collect();
        let [(label, x, y)] = labels[..] else {
            bail!("the GDS of {CORE_CELL} has {} labels {port}, not one", labels.len());
        };
        let metal = ORDER
            .iter()
            .find(|m| label_of(**m) == label)
            .ok_or_else(|| anyhow!("label {port} in the GDS of {CORE_CELL} is on layer {label:?}, no metal's label layer"))?;
        let pin = top
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsBoundary(b) if Layer(b.layer, b.datatype) == pin_of(*metal) => {
                    Some(super::device::bbox_of(&b.xy))
                }
                _ => None,
            })
            .find(|r| r.contains_point(x, y))
            .ok_or_else(|| anyhow!("label {port} in the GDS of {CORE_CELL} lies on no pin shape"))?;
        // One label a pin: a second one on it would join two ports
        let others: Vec<&str> = top
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsTextElem(t)
                    if &t.string != port
                        && Layer(t.layer, t.texttype) == label
                        && pin.contains_point(t.xy.x as i64, t.xy.y as i64) =>
                {
                    Some(t.string.as_str())
                }
                _ => None,
            })
            .collect();
        if !others.is_empty() {
            bail!("label {port} in the GDS of {CORE_CELL} shares its pin at {pin:?} with {}", others.join(", "));
        }
        let on_edge = pin.x0 == outline.x0 || pin.x1 == outline.x1 || pin.y0 == outline.y0 || pin.y1 == outline.y1;
        if !on_edge {
            bail!("pin {port} of {CORE_CELL} at {pin:?} does not reach the outline {outline:?}");
        }
    }
    Ok(())
}

#[cfg(test)]
#[path = "core_tests.rs"]
mod tests;
