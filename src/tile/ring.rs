use super::geom::*;
use super::rules::{ACT_CONT, CONT_SIZE, CONT_SPACE, PSD_OVER_ACTIV};
use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsElement, GdsLibrary, GdsStruct};
use std::path::Path;

const RING_LAYERS: [(Layer, &str); 3] = [(ACTIV, "Activ"), (PSD, "pSD"), (M1, "Metal1")];
const READ_LAYERS: [Layer; 4] = [ACTIV, PSD, CONT, M1];
const MAX_DEPTH: usize = 32; // instance nesting
const MAX_LINES: usize = 12; // findings in one error

pub type Polygon = Vec<(i64, i64)>;

/// The top cell flattened: polygons on the ring's layers, and each instance of
/// the top cell (an HBT) with the extent of its Activ.
#[derive(Debug, Clone, Default)]
pub struct Flat {
    pub shapes: Vec<(Layer, Polygon)>,
    pub hbts: Vec<Hbt>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Hbt {
    pub x: i64, // instance origin
    pub y: i64,
    pub activ: Rect,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Bottom,
    Top,
    Left,
    Right,
}

impl Side {
    pub const ALL: [Side; 4] = [Side::Bottom, Side::Top, Side::Left, Side::Right];

    pub fn name(self) -> &'static str {
        match self {
            Side::Bottom => "bottom",
            Side::Top => "top",
            Side::Left => "left",
            Side::Right => "right",
        }
    }

    fn horizontal(self) -> bool {
        matches!(self, Side::Bottom | Side::Top)
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum Finding {
    NoHbt,
    NoActiv,
    Outside { count: usize, total: usize, x: i64, y: i64, width: i64 },
    Open { layer: &'static str, side: Side, from: f64, to: f64 }, // nm along the side
    NoContact { side: Side },
}

// PLACEMENT

// Offsets only: the tiler places every cell unturned and unmirrored, one
// instance at a time, so any other placement is refused.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
struct Offset {
    dx: i64,
    dy: i64,
}

impl Offset {
    const ZERO: Offset = Offset { dx: 0, dy: 0 };

    fn apply(&self, (x, y): (i64, i64)) -> (i64, i64) {
        (x + self.dx, y + self.dy)
    }

    fn within(&self, outer: &Offset) -> Offset {
        Offset { dx: self.dx + outer.dx, dy: self.dy + outer.dy }
    }
}

// The cell an instance places and where, or None for a shape
fn instance(element: &GdsElement) -> Result<Option<(&str, Offset)>> {
    match element {
        GdsElement::GdsStructRef(r) => {
            if let Some(s) = &r.strans {
                let plain = !s.reflected
                    && !s.abs_mag
                    && !s.abs_angle
                    && s.mag.map_or(true, |m| m == 1.0)
                    && s.angle.map_or(true, |a| a == 0.0);
                if !plain {
                    bail!(
                        "the instance of {} at {}, {} is turned, mirrored or magnified, which the ring check does not read",
                        r.name,
                        r.xy.x,
                        r.xy.y
                    );
                }
            }
            Ok(Some((&r.name, Offset { dx: r.xy.x as i64, dy: r.xy.y as i64 })))
        }
        GdsElement::GdsArrayRef(a) => {
            bail!("an array of {} is placed, which the ring check does not read", a.name)
        }
        _ => Ok(None),
    }
}

// FLATTENING

fn find_cell<'a>(lib: &'a GdsLibrary, name: &str) -> Result<&'a GdsStruct> {
    lib.structs.iter().find(|s| s.name == name).ok_or_else(|| anyhow!("no cell {name}"))
}

fn add_shape(element: &GdsElement, offset: &Offset, cell: &str, shapes: &mut Vec<(Layer, Polygon)>) -> Result<()> {
    let (layer, xy) = match element {
        GdsElement::GdsBoundary(b) => (Layer(b.layer, b.datatype), &b.xy[..]),
        GdsElement::GdsBox(b) => (Layer(b.layer, b.boxtype), &b.xy[..]),
        GdsElement::GdsPath(p) if READ_LAYERS.contains(&Layer(p.layer, p.datatype)) => {
            bail!("cell {cell} holds a path on layer {}/{}, which the ring check does not read", p.layer, p.datatype)
        }
        _ => return Ok(()),
    };
    if !READ_LAYERS.contains(&layer) {
        return Ok(());
    }
    let mut poly: Polygon = xy.iter().map(|p| offset.apply((p.x as i64, p.y as i64))).collect();
    if poly.len() > 1 && poly.first() == poly.last() {
        poly.pop();
    }
    if poly.len() < 3 {
        bail!("cell {cell} holds a shape of {} points on layer {}/{}", poly.len(), layer.0, layer.1);
    }
    shapes.push((layer, poly));
    Ok(())
}

fn add_cell(
    lib: &GdsLibrary,
    cell: &GdsStruct,
    offset: &Offset,
    depth: usize,
    shapes: &mut Vec<(Layer, Polygon)>,
) -> Result<()> {
    if depth > MAX_DEPTH {
        bail!("instances nest deeper than {MAX_DEPTH} levels under cell {}", cell.name);
    }
    for el in &cell.elems {
        match instance(el)? {
            Some((name, at)) => {
                let child = find_cell(lib, name).with_context(|| format!("placed in cell {}", cell.name))?;
                add_cell(lib, child, &at.within(offset), depth + 1, shapes)?;
            }
            None => add_shape(el, offset, &cell.name, shapes)?,
        }
    }
    Ok(())
}

fn bbox(poly: &[(i64, i64)]) -> Rect {
    let xs = poly.iter().map(|p| p.0);
    let ys = poly.iter().map(|p| p.1);
    Rect::new(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap())
}

pub fn flatten(lib: &GdsLibrary, cell: &str) -> Result<Flat> {
    let unit = lib.units.db_unit();
    if (unit - 1e-9).abs() > 1e-15 {
        bail!("the database unit is {unit} m, not 1 nm");
    }
    let top = find_cell(lib, cell)?;
    let mut flat = Flat::default();
    for el in &top.elems {
        let Some((name, at)) = instance(el)? else {
            add_shape(el, &Offset::ZERO, cell, &mut flat.shapes)?;
            continue;
        };
        let child = find_cell(lib, name).with_context(|| format!("placed in cell {cell}"))?;
        let first = flat.shapes.len();
        add_cell(lib, child, &at, 1, &mut flat.shapes)?;
        let activ = flat.shapes[first..]
            .iter()
            .filter(|(l, _)| *l == ACTIV)
            .map(|(_, s)| bbox(s))
            .reduce(|a, r| a.union(&r))
            .ok_or_else(|| anyhow!("the instance of {name} at {}, {} holds no Activ", at.dx, at.dy))?;
        flat.hbts.push(Hbt { x: at.dx, y: at.dy, activ });
    }
    Ok(flat)
}

// COVERAGE

/// Stretches of a line inside a polygon (even-odd), in doubled database units.
/// `at` is odd, so the line never passes through a vertex.
fn spans(poly: &[(i64, i64)], horizontal: bool, at: i64) -> Vec<(f64, f64)> {
    let map = |&(x, y): &(i64, i64)| if horizontal { (2 * x, 2 * y) } else { (2 * y, 2 * x) };
    let mut cross = vec![];
    for k in 0..poly.len() {
        let (a, b) = (map(&poly[k]), map(&poly[(k + 1) % poly.len()]));
        if (a.1 < at) == (b.1 < at) {
            continue;
        }
        // From the lower end, so an edge shared by two shapes gives one value.
        let (lo, hi) = if a.1 < b.1 { (a, b) } else { (b, a) };
        cross.push(lo.0 as f64 + (at - lo.1) as f64 * (hi.0 - lo.0) as f64 / (hi.1 - lo.1) as f64);
    }
    cross.sort_by(f64::total_cmp);
    cross.chunks_exact(2).map(|c| (c[0], c[1])).collect()
}

/// Parts of [lo, hi] that no span covers.
fn gaps(mut covered: Vec<(f64, f64)>, lo: f64, hi: f64) -> Vec<(f64, f64)> {
    covered.sort_by(|a, b| a.0.total_cmp(&b.0));
    let mut out = vec![];
    let mut at = lo;
    for (a, b) in covered {
        if at >= hi {
            break;
        }
        if a > at {
            out.push((at, a.min(hi)));
        }
        at = at.max(b);
    }
    if at < hi {
        out.push((at, hi));
    }
    out
}

fn merge(mut stretches: Vec<(f64, f64)>) -> Vec<(f64, f64)> {
    stretches.sort_by(|a, b| a.0.total_cmp(&b.0));
    let mut out: Vec<(f64, f64)> = vec![];
    for (a, b) in stretches {
        match out.last_mut() {
            Some(last) if a <= last.1 => last.1 = last.1.max(b),
            _ => out.push((a, b)),
        }
    }
    out
}

/// Gaps along the centre line of one side of the frame, in nm. Where the line
/// falls on the database grid it is probed half a nanometre to each side, so a
/// shape whose edge lies on the line covers it only with a neighbour across.
fn side_gaps(polys: &[&Polygon], outer: &Rect, width: i64, side: Side) -> Vec<(f64, f64)> {
    let line = match side {
        Side::Bottom => 2 * outer.y0 + width,
        Side::Top => 2 * outer.y1 - width,
        Side::Left => 2 * outer.x0 + width,
        Side::Right => 2 * outer.x1 - width,
    };
    let (lo, hi) = if side.horizontal() {
        (2 * outer.x0 + width, 2 * outer.x1 - width)
    } else {
        (2 * outer.y0 + width, 2 * outer.y1 - width)
    };
    let probes = if line % 2 != 0 { vec![line] } else { vec![line - 1, line + 1] };
    let mut open = vec![];
    for at in probes {
        let covered = polys.iter().flat_map(|p| spans(p, side.horizontal(), at)).collect();
        open.extend(gaps(covered, lo as f64, hi as f64));
    }
    merge(open).into_iter().map(|(a, b)| (a / 2.0, b / 2.0)).collect()
}

fn inside(outer: &Rect, rect: &Rect) -> bool {
    outer.x0 <= rect.x0 && rect.x1 <= outer.x1 && outer.y0 <= rect.y0 && rect.y1 <= outer.y1
}

// FINDINGS

/// What keeps the frame of `width` nm inside the outer Activ edge from being a
/// closed guard ring around every HBT. Empty when it is one.
pub fn findings(flat: &Flat, width: i64) -> Vec<Finding> {
    if flat.hbts.is_empty() {
        return vec![Finding::NoHbt];
    }
    let Some(outer) = flat.shapes.iter().filter(|(l, _)| *l == ACTIV).map(|(_, s)| bbox(s)).reduce(|a, r| a.union(&r))
    else {
        return vec![Finding::NoActiv];
    };

    // HBTs inside the inner edge
    let inner = outer.grow(-width);
    let outside: Vec<&Hbt> = flat.hbts.iter().filter(|h| !inside(&inner, &h.activ)).collect();
    if let Some(first) = outside.first() {
        return vec![Finding::Outside { count: outside.len(), total: flat.hbts.len(), x: first.x, y: first.y, width }];
    }

    // Centre line covered
    let mut out = vec![];
    for (layer, name) in RING_LAYERS {
        let polys: Vec<&Polygon> = flat.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, s)| s).collect();
        for side in Side::ALL {
            for (from, to) in side_gaps(&polys, &outer, width, side) {
                out.push(Finding::Open { layer: name, side, from, to });
            }
        }
    }

    // Contacts on each side
    let bands = [
        (Side::Bottom, Rect::new(outer.x0, outer.y0, outer.x1, outer.y0 + width)),
        (Side::Top, Rect::new(outer.x0, outer.y1 - width, outer.x1, outer.y1)),
        (Side::Left, Rect::new(outer.x0, outer.y0, outer.x0 + width, outer.y1)),
        (Side::Right, Rect::new(outer.x1 - width, outer.y0, outer.x1, outer.y1)),
    ];
    for (side, band) in bands {
        if !flat.shapes.iter().any(|(l, s)| *l == CONT && inside(&band, &bbox(s))) {
            out.push(Finding::NoContact { side });
        }
    }
    out
}

pub fn message(finding: &Finding, cell: &str, file: &Path) -> String {
    let file = file.display();
    let um = |nm: f64| nm / 1e3;
    match finding {
        Finding::NoHbt => format!("{cell}: no HBT is placed, so no guard ring around every HBT ({file})"),
        Finding::NoActiv => format!("{cell}: no guard ring around every HBT, the cell holds no Activ ({file})"),
        Finding::Outside { count, total, x, y, width } => format!(
            "{cell}: no guard ring around every HBT, {count} of {total} instances reach into the {:.3} um frame \
             inside the outer Activ edge, the first placed at x {:.3}, y {:.3} um ({file})",
            um(*width as f64),
            um(*x as f64),
            um(*y as f64)
        ),
        Finding::Open { layer, side, from, to } => format!(
            "{cell}: guard ring open on {layer}, {} side, {} {:.3} to {:.3} um ({file})",
            side.name(),
            if side.horizontal() { "x" } else { "y" },
            um(*from),
            um(*to)
        ),
        Finding::NoContact { side } => {
            format!("{cell}: guard ring has no contact on its {} side ({file})", side.name())
        }
    }
}

/// Reads `path` back and fails unless cell `cell` holds a closed guard ring
/// of `width` nm around every HBT.
pub fn check_gds(path: &Path, cell: &str, width: i64) -> Result<()> {
    let bytes = std::fs::read(path).with_context(|| format!("{cell}: cannot read {}", path.display()))?;
    let lib =
        GdsLibrary::from_bytes(bytes).map_err(|e| anyhow!("{cell}: {} is no readable GDS: {e:?}", path.display()))?;
    let flat = flatten(&lib, cell).with_context(|| format!("{cell}: cannot read the ring of {}", path.display()))?;
    let found = findings(&flat, width);
    if found.is_empty() {
        return Ok(());
    }
    let mut lines: Vec<String> = found.iter().take(MAX_LINES).map(|f| message(f, cell, path)).collect();
    if found.len() > MAX_LINES {
        lines.push(format!("and {} more", found.len() - MAX_LINES));
    }
    Err(anyhow!(lines.join("\n")))
}

/// The ring's bottom, top, left and right sides, the corners in the first two.
pub fn sides(inner: &Rect, outer: &Rect) -> [Rect; 4] {
    [
        Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
        Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ]
}

/// A substrate-tie ring between `inner` and `outer` on Activ, pSD and Metal1,
/// with contacts on its straight parts.
pub fn draw(inner: &Rect, outer: &Rect) -> Vec<(Layer, Rect)> {
    let mut shapes = vec![];
    for s in &sides(inner, outer) {
        shapes.push((ACTIV, *s));
        shapes.push((M1, *s));
    }
    let psd_outer = outer.grow(PSD_OVER_ACTIV);
    let psd_inner = inner.grow(-PSD_OVER_ACTIV);
    for s in [
        Rect::new(psd_outer.x0, psd_outer.y0, psd_outer.x1, psd_inner.y0),
        Rect::new(psd_outer.x0, psd_inner.y1, psd_outer.x1, psd_outer.y1),
        Rect::new(psd_outer.x0, psd_inner.y0, psd_inner.x0, psd_inner.y1),
        Rect::new(psd_inner.x1, psd_inner.y0, psd_outer.x1, psd_inner.y1),
    ] {
        shapes.push((PSD, s));
    }
    // Contacts on the straight parts only, clear of the corners.
    for s in [
        Rect::new(inner.x0, outer.y0, inner.x1, inner.y0),
        Rect::new(inner.x0, inner.y1, inner.x1, outer.y1),
        Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
        Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
    ] {
        for c in cut_array(&s, CONT_SIZE, CONT_SPACE, ACT_CONT, ACT_CONT) {
            shapes.push((CONT, c));
        }
    }
    shapes
}

#[cfg(test)]
mod tests {
    use super::*;
    use gds21::{GdsArrayRef, GdsBoundary, GdsPath, GdsPoint, GdsStrans, GdsStructRef};

    const W: i64 = 1000;

    fn rect(r: Rect) -> Polygon {
        vec![(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1)]
    }

    fn sides(outer: Rect, w: i64) -> [Rect; 4] {
        let inner = outer.grow(-w);
        [
            Rect::new(outer.x0, outer.y0, outer.x1, inner.y0),
            Rect::new(outer.x0, inner.y1, outer.x1, outer.y1),
            Rect::new(outer.x0, inner.y0, inner.x0, inner.y1),
            Rect::new(inner.x1, inner.y0, outer.x1, inner.y1),
        ]
    }

    /// Two HBTs 10 um square in a ring of 1 um from 0, 0 to 24, 12 um, with a
    /// contact near the middle of each side.
    fn ringed() -> Flat {
        let outer = Rect::new(0, 0, 24_000, 12_000);
        let mut f = Flat::default();
        for x in [1000, 13_000] {
            let activ = Rect::new(x, 1000, x + 10_000, 11_000);
            f.hbts.push(Hbt { x, y: 1000, activ });
            f.shapes.push((ACTIV, rect(activ.grow(-500))));
        }
        for s in sides(outer, W) {
            f.shapes.push((ACTIV, rect(s)));
            f.shapes.push((M1, rect(s)));
        }
        for s in sides(outer.grow(200), W + 400) {
            f.shapes.push((PSD, rect(s)));
        }
        for (x, y) in [(12_000, 500), (12_000, 11_500), (500, 6000), (23_500, 6000)] {
            f.shapes.push((CONT, rect(Rect::new(x - 80, y - 80, x + 80, y + 80))));
        }
        f
    }

    /// The top side's shapes on `layer` cut at x, `gap` nm wide.
    fn cut_top(f: &mut Flat, layer: Layer, x: i64, gap: i64) {
        let mut shapes = vec![];
        for (l, s) in f.shapes.drain(..) {
            let b = bbox(&s);
            if l == layer && b.y1 >= 12_000 && b.y0 <= 11_500 && b.x0 < x && x < b.x1 {
                shapes.push((l, rect(Rect::new(b.x0, b.y0, x, b.y1))));
                shapes.push((l, rect(Rect::new(x + gap, b.y0, b.x1, b.y1))));
            } else {
                shapes.push((l, s));
            }
        }
        f.shapes = shapes;
    }

    #[test]
    fn closed_ring_passes() {
        assert_eq!(findings(&ringed(), W), vec![]);
    }

    #[test]
    fn one_nanometre_gap_on_each_layer_fails() {
        for (layer, name) in RING_LAYERS {
            let mut f = ringed();
            cut_top(&mut f, layer, 5000, 1);
            assert_eq!(findings(&f, W), vec![Finding::Open { layer: name, side: Side::Top, from: 5000.0, to: 5001.0 }]);
            let mut f = ringed();
            cut_top(&mut f, layer, 5000, 0);
            assert_eq!(findings(&f, W), vec![], "{name} cut with no gap");
        }
    }

    #[test]
    fn gap_message_names_cell_layer_side_and_where() {
        let f = Finding::Open { layer: "Metal1", side: Side::Top, from: 12_300.0, to: 14_300.0 };
        assert_eq!(
            message(&f, "npn_array", Path::new("build/gds/npn_array.gds")),
            "npn_array: guard ring open on Metal1, top side, x 12.300 to 14.300 um (build/gds/npn_array.gds)"
        );
    }

    #[test]
    fn ring_as_one_polygon_with_a_slit_passes() {
        // As KLayout writes a ring: outer loop, a cut to the inner loop, back.
        let mut f = ringed();
        f.shapes.retain(|(l, _)| *l != M1);
        let poly = vec![
            (0, 0),
            (12_000, 0),
            (12_000, 1000),
            (1000, 1000),
            (1000, 11_000),
            (23_000, 11_000),
            (23_000, 1000),
            (12_000, 1000),
            (12_000, 0),
            (24_000, 0),
            (24_000, 12_000),
            (0, 12_000),
        ];
        f.shapes.push((M1, poly));
        assert_eq!(findings(&f, W), vec![]);
    }

    #[test]
    fn halves_meeting_on_the_centre_line_pass_and_one_half_fails() {
        let outer = Rect::new(0, 0, 24_000, 12_000);
        let mut f = ringed();
        f.shapes.retain(|(l, _)| *l != M1);
        let halves: Vec<Rect> = sides(outer, W / 2).into_iter().chain(sides(outer.grow(-W / 2), W / 2)).collect();
        let mut both = f.clone();
        both.shapes.extend(halves.iter().map(|r| (M1, rect(*r))));
        assert_eq!(findings(&both, W), vec![]);
        let mut outer_half = f.clone();
        outer_half.shapes.extend(halves[..4].iter().map(|r| (M1, rect(*r))));
        let open = findings(&outer_half, W);
        assert_eq!(open.len(), 4, "{open:?}");
        assert!(open.iter().all(|o| matches!(o, Finding::Open { layer: "Metal1", .. })), "{open:?}");
    }

    #[test]
    fn ring_missing_fails() {
        // Only the HBTs' own tie rings are left, abutting.
        let mut f = ringed();
        f.shapes.retain(|(l, s)| *l != ACTIV && inside(&Rect::new(1000, 1000, 23_000, 11_000), &bbox(s)));
        for h in f.hbts.clone() {
            f.shapes.push((ACTIV, rect(h.activ)));
        }
        assert!(matches!(findings(&f, W)[..], [Finding::Outside { count: 2, total: 2, .. }]), "{:?}", findings(&f, W));
    }

    #[test]
    fn hbt_outside_the_ring_fails() {
        let mut f = ringed();
        let activ = Rect::new(30_000, 1000, 40_000, 11_000);
        f.hbts.push(Hbt { x: 30_000, y: 1000, activ });
        f.shapes.push((ACTIV, rect(activ)));
        assert_eq!(findings(&f, W), vec![Finding::Outside { count: 1, total: 3, x: 30_000, y: 1000, width: W }]);
        // Reaching 1 nm into the frame is outside too.
        let mut f = ringed();
        f.hbts[0].activ.x0 -= 1;
        assert!(matches!(findings(&f, W)[..], [Finding::Outside { count: 1, .. }]));
    }

    #[test]
    fn side_without_contacts_fails() {
        let mut f = ringed();
        f.shapes.retain(|(l, s)| !(*l == CONT && bbox(s).x1 < 1000));
        assert_eq!(findings(&f, W), vec![Finding::NoContact { side: Side::Left }]);
    }

    #[test]
    fn no_hbt_or_no_activ_fails() {
        let mut f = ringed();
        f.hbts.clear();
        assert_eq!(findings(&f, W), vec![Finding::NoHbt]);
        let mut f = ringed();
        f.shapes.retain(|(l, _)| *l != ACTIV);
        assert_eq!(findings(&f, W), vec![Finding::NoActiv]);
    }

    fn boundary(l: Layer, r: Rect) -> GdsElement {
        let mut xy: Vec<GdsPoint> = rect(r).iter().map(|&(x, y)| GdsPoint::new(x as i32, y as i32)).collect();
        xy.push(xy[0].clone());
        GdsElement::GdsBoundary(GdsBoundary { layer: l.0, datatype: l.1, xy, ..Default::default() })
    }

    fn library(top: Vec<GdsElement>) -> GdsLibrary {
        let mut leaf = GdsStruct::new("npn_unit");
        leaf.elems.push(boundary(ACTIV, Rect::new(0, 0, 100, 50)));
        leaf.elems.push(boundary(M2, Rect::new(0, 0, 500, 500)));
        let mut cell = GdsStruct::new("npn_array");
        cell.elems = top;
        let mut lib = GdsLibrary::new("t");
        lib.structs.push(leaf);
        lib.structs.push(cell);
        lib
    }

    fn sref(x: i32, y: i32, strans: Option<GdsStrans>) -> GdsElement {
        GdsElement::GdsStructRef(GdsStructRef {
            name: "npn_unit".into(),
            xy: GdsPoint::new(x, y),
            strans,
            ..Default::default()
        })
    }

    #[test]
    fn flatten_places_instances() {
        let f = flatten(&library(vec![sref(1000, 0, None), sref(-200, 700, None)]), "npn_array").unwrap();
        assert_eq!(f.hbts.len(), 2);
        assert_eq!(f.hbts[0].activ, Rect::new(1000, 0, 1100, 50));
        assert_eq!(f.hbts[1].activ, Rect::new(-200, 700, -100, 750));
        assert!(f.shapes.iter().all(|(l, _)| READ_LAYERS.contains(l)), "Metal2 is not read");
    }

    #[test]
    fn flatten_refuses_what_it_cannot_read() {
        let err = |lib: GdsLibrary| format!("{:#}", flatten(&lib, "npn_array").unwrap_err());
        let mut lib = library(vec![]);
        lib.structs.pop();
        assert!(err(lib).contains("no cell npn_array"));
        let mut lib = library(vec![sref(0, 0, None)]);
        lib.structs.remove(0);
        assert!(err(lib).contains("no cell npn_unit"));
        let path = GdsElement::GdsPath(GdsPath {
            layer: 8,
            datatype: 0,
            xy: vec![GdsPoint::new(0, 0), GdsPoint::new(9, 0)],
            width: Some(4),
            ..Default::default()
        });
        assert!(err(library(vec![path])).contains("path on layer 8/0"));
        for strans in [
            GdsStrans { mag: Some(2.0), ..Default::default() },
            GdsStrans { angle: Some(90.0), ..Default::default() },
            GdsStrans { reflected: true, ..Default::default() },
        ] {
            assert!(err(library(vec![sref(0, 0, Some(strans))])).contains("turned, mirrored or magnified"));
        }
        let plain = GdsStrans { angle: Some(0.0), mag: Some(1.0), ..Default::default() };
        assert!(flatten(&library(vec![sref(0, 0, Some(plain))]), "npn_array").is_ok());
        let aref = GdsElement::GdsArrayRef(GdsArrayRef {
            name: "npn_unit".into(),
            xy: [GdsPoint::new(0, 1000), GdsPoint::new(600, 1000), GdsPoint::new(0, 1400)],
            cols: 3,
            rows: 2,
            ..Default::default()
        });
        assert!(err(library(vec![aref])).contains("an array of npn_unit"));
        let mut lib = library(vec![sref(0, 0, None)]);
        lib.structs[0].elems.remove(0);
        assert!(err(lib).contains("holds no Activ"));
        let mut lib = library(vec![sref(0, 0, None)]);
        lib.units = gds21::GdsUnits::new(1e-3, 1e-8);
        assert!(err(lib).contains("not 1 nm"));
        let mut lib = library(vec![sref(0, 0, None)]);
        let me = GdsElement::GdsStructRef(GdsStructRef { name: "npn_unit".into(), ..Default::default() });
        lib.structs[0].elems.push(me);
        assert!(err(lib).contains("nest deeper"));
    }

    #[test]
    fn empty_top_cell_fails_the_check() {
        let f = flatten(&library(vec![]), "npn_array").unwrap();
        assert_eq!(findings(&f, W), vec![Finding::NoHbt]);
    }

    #[test]
    fn missing_empty_and_garbled_files_fail() {
        let dir = tempfile::tempdir().unwrap();
        let missing = dir.path().join("npn_array.gds");
        let e = format!("{:#}", check_gds(&missing, "npn_array", W).unwrap_err());
        assert!(e.contains("npn_array: cannot read"), "{e}");
        for (name, bytes) in [
            ("empty.gds", vec![]),
            ("text.gds", b"not a GDS file\n".to_vec()),
            ("noise.gds", (0..4096u32).map(|i| (i * 7919 % 251) as u8).collect()),
        ] {
            let p = dir.path().join(name);
            std::fs::write(&p, bytes).unwrap();
            let e = format!("{:#}", check_gds(&p, "npn_array", W).unwrap_err());
            assert!(e.contains("is no readable GDS"), "{name}: {e}");
        }
        // A GDS cut short after its first kilobyte.
        let mut lib = library(vec![sref(0, 0, None)]);
        for i in 0..200 {
            lib.structs[1].elems.push(boundary(M1, Rect::new(i, 0, i + 10, 10)));
        }
        let whole = dir.path().join("whole.gds");
        lib.save(&whole).unwrap();
        let bytes = std::fs::read(&whole).unwrap();
        let p = dir.path().join("short.gds");
        std::fs::write(&p, &bytes[..1024]).unwrap();
        let e = format!("{:#}", check_gds(&p, "npn_array", W).unwrap_err());
        assert!(e.contains("is no readable GDS"), "{e}");
    }
}
