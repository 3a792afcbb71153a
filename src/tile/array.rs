use super::geom::*;
use super::leaf::Leaf;
use super::rules::*;
use crate::design::Design;
use anyhow::{bail, Result};

// STRAPS, nm
const RAIL_B_W: i64 = 1000; // base rail (Metal2) height
const RAIL_C_W: i64 = 1200; // collector rail (Metal2) height
const COL_MARGIN: i64 = 400; // gap edge to a column
const COL_W: i64 = 1200; // spine width

// The collector bar may carry the whole collector current from one end: at the
// idd limit of 8 mA and Metal4's 2 mA/um (process specification, section 2.15)
// it needs 4 um, and 6 um leaves a third of the limit spare. The base bar is
// wide for its resistance, whose thermal noise adds to rbb'.
const BAR_B_H: i64 = 3000; // base bar, Metal3
const BAR_C_H: i64 = 6000; // collector bar, Metal4
const BAR_GAP: i64 = 100;
const STRIP_IN: i64 = 225; // dummy short strip, inner edge from the unit metal
const STRIP_W: i64 = 400;
const GND_BAR_H: i64 = 600;
const PLATE_MARGIN: i64 = 600; // TopMetal1 plate beyond the emitter pads
const PLATE_BAND_MAX: i64 = 25_000; // a TopMetal1 band, under Slt.c's 30 um
const PLATE_END_BAR_W: i64 = 8_000; // TopMetal1 bars joining the bands

// Via1 to Via4 cuts are 0.22 um apart, unless that makes an array of more than
// 3 x 3, where V1.b1 and Vn.b1 ask 0.29 um in one direction (note 1 of each
// rule). The direction that keeps more cuts is then spread.
pub(crate) fn via_cuts(region: &Rect, mx: i64, my: i64) -> Vec<Rect> {
    let tight = cut_array(region, V_SIZE, V_SPACE, mx, my);
    let cols = |c: &[Rect]| c.iter().filter(|r| r.y0 == c[0].y0).count();
    if tight.is_empty() || cols(&tight) <= 3 || tight.len() / cols(&tight) <= 3 {
        return tight;
    }
    let a = cut_array_xy(region, V_SIZE, (V_SPACE_ARRAY, V_SPACE), mx, my);
    let b = cut_array_xy(region, V_SIZE, (V_SPACE, V_SPACE_ARRAY), mx, my);
    if a.len() >= b.len() {
        a
    } else {
        b
    }
}

// ARRAY

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Role {
    Unit,
    Dummy,
}

#[derive(Debug, Clone, Copy)]
pub struct Placement {
    pub x: i64,
    pub y: i64,
    pub row: usize,
    pub col: i64,
    pub role: Role,
}

#[derive(Debug, Clone)]
pub struct Pin {
    pub name: &'static str,
    pub metal: Layer,
    pub rects: Vec<Rect>,
}

/// What the tiler drew, in the top cell's coordinates (lower left at 0, 0).
#[derive(Debug, Clone)]
pub struct Array {
    pub placements: Vec<Placement>,
    pub shapes: Vec<(Layer, Rect)>,
    pub pins: Vec<Pin>,
    pub bbox: Rect,
    pub row_units: Vec<usize>, // bottom row first
    pub straps: Straps,
}

/// Strap dimensions for the hand count of squares, in nm.
#[derive(Debug, Clone, Default)]
pub struct Straps {
    pub base_rail: (i64, i64),
    pub base_spine: (i64, i64),
    pub base_bar: (i64, i64),
    pub spines: usize,
    pub emitter_cuts_per_unit: [usize; 4],
    pub collector_cuts_per_unit: usize, // Via1, unit to its rail
    pub collector_landing_cuts: usize,  // Via2 and Via3 each, rail to spine
    pub collector_rail: i64,            // Metal2, across
    pub collector_spine: i64,           // Metal4, across
    pub collector_bar: i64,             // Metal4, across
    pub rows: usize,
}

pub fn um_to_nm(v: f64) -> i64 {
    snap((v * 1000.0).round() as i64)
}

pub fn build(design: &Design, leaf: &Leaf) -> Result<Array> {
    // Design
    let m = design.size.m as usize;
    let rows = design.layout.rows as usize;
    let dummies = design.layout.dummies_per_row_end as i64;
    let px = um_to_nm(design.layout.pitch_x_um);
    let py = um_to_nm(design.layout.pitch_y_um);
    let ring_w = um_to_nm(design.layout.guard_ring_width_um);

    // The units' substrate-tie rings must touch or overlap (npnG2.f allows the
    // overlap), because a gap between them would be a thin Activ or pSD slot.
    let tw = leaf.tie_width;
    for (name, p, size) in [("pitch_x_um", px, leaf.tie.w()), ("pitch_y_um", py, leaf.tie.h())] {
        if p < size - tw || p > size {
            bail!(
                "layout.{name} = {:.3}: for nx = {} the units' tie rings touch only at {:.3} to {:.3} um",
                p as f64 / 1e3,
                design.size.nx,
                (size - tw) as f64 / 1e3,
                size as f64 / 1e3
            );
        }
    }

    // Room for the straps between units
    let gap = px - leaf.metal.w();
    let need = 2 * COL_MARGIN + 2 * COL_W + MN_WIDE_SPACE;
    if gap < need {
        bail!(
            "layout.pitch_x_um = {:.3} leaves {:.3} um between units; the straps need {:.3} um",
            px as f64 / 1e3,
            gap as f64 / 1e3,
            need as f64 / 1e3
        );
    }

    // Units a row, the lower rows taking the extra ones
    let per_row = m.div_ceil(rows);
    let row_units: Vec<usize> = (0..rows).map(|r| m / rows + usize::from(r < m % rows)).collect();

    // Placements, a dummy at each row end
    let mut placements = vec![];
    for (r, &k) in row_units.iter().enumerate() {
        let y = r as i64 * py;
        for col in -dummies..(k as i64 + dummies) {
            let role = if col < 0 || col >= k as i64 { Role::Dummy } else { Role::Unit };
            placements.push(Placement { x: col * px, y, row: r, col, role });
        }
    }

    let mut shapes: Vec<(Layer, Rect)> = vec![];
    let mut add = |l: Layer, r: Rect| shapes.push((l, r));

    // Rails in unit coordinates
    let rail_b = Rect::new(leaf.b.x0, leaf.e.y0 - MN_WIDE_SPACE - RAIL_B_W, leaf.b.x1, leaf.e.y0 - MN_WIDE_SPACE);
    let rail_c = Rect::new(leaf.c.x0, leaf.e.y1 + MN_WIDE_SPACE, leaf.c.x1, leaf.e.y1 + MN_WIDE_SPACE + RAIL_C_W);
    let via_b = cut_array(&leaf.b.intersect(&rail_b).unwrap_or(leaf.b), V_SIZE, V_SPACE, 100, 20);
    let via_c = cut_array(&leaf.c.intersect(&rail_c).unwrap_or(leaf.c), V_SIZE, V_SPACE, 100, 20);
    if via_b.is_empty() || via_c.is_empty() || leaf.b.intersect(&rail_b).is_none() {
        bail!("the base or collector bar of this leaf leaves no room for a Via1 row under its rail");
    }
    // Gap j lies between the metal of columns j-1 and j. It holds a base column
    // at its left and a collector column at its right.
    let gap_l = |j: i64| (j - 1) * px + leaf.metal.x1;
    let gap_r = |j: i64| j * px + leaf.metal.x0;
    let col_b = |j: i64| (gap_l(j) + COL_MARGIN, gap_l(j) + COL_MARGIN + COL_W);
    let col_c = |j: i64| (gap_r(j) - COL_MARGIN - COL_W, gap_r(j) - COL_MARGIN);

    // Rails and landings, each row
    for (r, &k) in row_units.iter().enumerate() {
        let y = r as i64 * py;
        let k = k as i64;
        let x0 = col_b(0).0;
        let x1 = col_c(k).1;
        add(M2, Rect::new(x0, rail_b.y0 + y, x1, rail_b.y1 + y));
        add(M2, Rect::new(x0, rail_c.y0 + y, x1, rail_c.y1 + y));
        for j in 0..=k {
            let (bx0, bx1) = col_b(j);
            let land_b = Rect::new(bx0, rail_b.y0 + y, bx1, rail_b.y1 + y);
            for v in via_cuts(&land_b, 50, 50) {
                add(V2, v);
            }
            let (cx0, cx1) = col_c(j);
            let land_c = Rect::new(cx0, rail_c.y0 + y, cx1, rail_c.y1 + y);
            add(M3, land_c);
            for v in via_cuts(&land_c, 50, 50) {
                add(V2, v);
                add(V3, v);
            }
        }
    }

    // Spines and bars
    let top = (rows - 1) as i64 * py;
    let bar_b = Rect::new(col_b(0).0, rail_b.y0 - BAR_GAP - BAR_B_H, col_b(per_row as i64).1, rail_b.y0 - BAR_GAP);
    let bar_c =
        Rect::new(col_c(0).0, top + rail_c.y1 + BAR_GAP, col_c(per_row as i64).1, top + rail_c.y1 + BAR_GAP + BAR_C_H);
    let mut straps = Straps::default();
    for j in 0..=per_row as i64 {
        // Highest row whose units reach this gap
        let r_top = row_units.iter().rposition(|&k| k as i64 >= j).unwrap() as i64;
        let (bx0, bx1) = col_b(j);
        let spine_b = Rect::new(bx0, bar_b.y1, bx1, r_top * py + rail_b.y1);
        add(M3, spine_b);
        // The Metal4 collector spine takes the whole gap, which holds no other
        // Metal4, because an inner spine carries a unit's current from every row
        // (2.7 mA at 8 mA in 3 rows, with Metal4 at 2 mA/um).
        let (_, cx1) = col_c(j);
        add(M4, Rect::new(gap_l(j) + COL_MARGIN, rail_c.y0, cx1, bar_c.y0));
        straps.base_spine = (spine_b.h(), spine_b.w());
    }
    straps.spines = per_row + 1;
    straps.rows = rows;
    straps.collector_cuts_per_unit = via_c.len();
    straps.collector_landing_cuts = via_cuts(&Rect::new(col_c(0).0, rail_c.y0, col_c(0).1, rail_c.y1), 50, 50).len();
    straps.collector_rail = RAIL_C_W;
    straps.collector_spine = col_c(1).1 - (gap_l(1) + COL_MARGIN);
    straps.collector_bar = BAR_C_H;
    straps.base_rail = (col_c(per_row as i64).1 - col_b(0).0, RAIL_B_W);
    straps.base_bar = (bar_b.w(), bar_b.h());

    // Emitter stacks, the same on every unit. Each unit's plate goes straight up
    // to TopMetal1, so no unit's emitter current flows through another unit's
    // strap.
    let v_e = via_cuts(&leaf.e, 100, 100);
    let tv_e = cut_array(&leaf.e, TV1_SIZE, TV1_SPACE, 100, 100);
    if v_e.is_empty() || tv_e.is_empty() {
        bail!("the emitter plate of this leaf holds no via stack");
    }
    straps.emitter_cuts_per_unit = [v_e.len(), v_e.len(), v_e.len(), tv_e.len()];
    let mut row_pads: Vec<Option<Rect>> = vec![None; rows];
    for p in placements.iter().filter(|p| p.role == Role::Unit) {
        // Base and collector bars up to their rails
        for v in via_b.iter().chain(&via_c) {
            add(V1, v.shift(p.x, p.y));
        }
        let e = leaf.e.shift(p.x, p.y);
        for v in &v_e {
            let v = v.shift(p.x, p.y);
            add(V2, v);
            add(V3, v);
            add(V4, v);
        }
        for v in &tv_e {
            add(TV1, v.shift(p.x, p.y));
        }
        add(M3, e);
        add(M4, e);
        add(M5, e);
        row_pads[p.row] = Some(row_pads[p.row].map_or(e, |pl| pl.union(&e)));
    }

    // The TopMetal1 plate is drawn as bands of whole rows, each less than
    // PLATE_BAND_MAX tall and spaced more than TM1.b apart, joined by a bar down
    // each end. TopMetal1 wider than 30 um needs slits (Slt.c), which the tiler
    // does not draw, so no band reaches 30 um. The bars lie over the end units,
    // which are net e as well.
    let mut plate: Vec<Rect> = vec![];
    let mut band: Option<Rect> = None;
    for pad in row_pads.iter().flatten() {
        let grown = pad.grow(PLATE_MARGIN);
        band = match band {
            Some(b) if b.union(&grown).h() <= PLATE_BAND_MAX => Some(b.union(&grown)),
            Some(b) => {
                plate.push(b);
                Some(grown)
            }
            None => Some(grown),
        };
    }
    plate.extend(band);
    let plate_all = plate.iter().copied().reduce(|a, r| a.union(&r)).unwrap();
    if plate.len() > 1 {
        plate.push(Rect::new(plate_all.x0, plate_all.y0, plate_all.x0 + PLATE_END_BAR_W, plate_all.y1));
        plate.push(Rect::new(plate_all.x1 - PLATE_END_BAR_W, plate_all.y0, plate_all.x1, plate_all.y1));
    }

    // Ring outline around every tie ring
    let inner = placements.iter().map(|p| leaf.tie.shift(p.x, p.y)).reduce(|a, r| a.union(&r)).unwrap();
    let outer = inner.grow(ring_w);

    // Dummies: collector, base and emitter shorted by a Metal1 strip on the
    // unit's outer side, and a Metal1 bar from the strip nearest the units out
    // to the guard ring (net vss).
    for p in placements.iter().filter(|p| p.role == Role::Dummy) {
        let left = p.col < 0;
        let (sx0, sx1) = if left {
            (leaf.metal.x0 - STRIP_IN - STRIP_W, leaf.metal.x0 - STRIP_IN)
        } else {
            (leaf.metal.x1 + STRIP_IN, leaf.metal.x1 + STRIP_IN + STRIP_W)
        };
        let strip = Rect::new(sx0, leaf.b.y0, sx1, leaf.c.y1);
        let reach = |r: &Rect| if left { Rect::new(sx0, r.y0, r.x0, r.y1) } else { Rect::new(r.x1, r.y0, sx1, r.y1) };
        add(M1, strip.shift(p.x, p.y));
        add(M1, reach(&leaf.c).shift(p.x, p.y));
        add(M1, reach(&leaf.b).shift(p.x, p.y));
        add(M2, reach(&leaf.e).shift(p.x, p.y));
        let hold = Rect::new(sx0, leaf.e.y0, sx1, leaf.e.y1);
        for v in cut_array(&hold, V_SIZE, V_SPACE, 105, 100) {
            add(V1, v.shift(p.x, p.y));
        }
        let nearest = if left { p.col == -1 } else { p.col == row_units[p.row] as i64 };
        if nearest {
            let (_, ey) = leaf.e.centre();
            let (gx0, gx1) = if left { (inner.x0, sx1 + p.x) } else { (sx0 + p.x, inner.x1) };
            add(M1, Rect::new(gx0, p.y + ey - GND_BAR_H / 2, gx1, p.y + ey + GND_BAR_H / 2));
        }
    }

    // Guard ring
    let sides = super::ring::sides(&inner, &outer);
    let psd_outer = outer.grow(PSD_OVER_ACTIV);
    for (l, r) in super::ring::draw(&inner, &outer) {
        add(l, r);
    }

    add(M3, bar_b);
    add(M4, bar_c);
    for r in &plate {
        add(TM1, *r);
    }

    // Pins. The ring's is vss, not gnd: ngspice takes a node named gnd, a
    // subcircuit port too, for ground.
    let pins = vec![
        Pin { name: "c", metal: M4, rects: vec![bar_c] },
        Pin { name: "b", metal: M3, rects: vec![bar_b] },
        Pin { name: "e", metal: TM1, rects: plate.clone() },
        Pin { name: "vss", metal: M1, rects: sides.to_vec() },
    ];

    // Move the lower left of everything drawn to 0, 0. The bars may reach past
    // the guard ring.
    let bbox = shapes
        .iter()
        .map(|(_, r)| *r)
        .chain(placements.iter().map(|p| leaf.bbox.shift(p.x, p.y)))
        .fold(psd_outer.union(&plate_all), |a, r| a.union(&r));
    let (dx, dy) = (-bbox.x0, -bbox.y0);
    let shapes = shapes.into_iter().map(|(l, r)| (l, r.shift(dx, dy))).collect();
    let placements = placements.into_iter().map(|p| Placement { x: p.x + dx, y: p.y + dy, ..p }).collect();
    let pins =
        pins.into_iter().map(|p| Pin { rects: p.rects.iter().map(|r| r.shift(dx, dy)).collect(), ..p }).collect();
    Ok(Array { placements, shapes, pins, bbox: bbox.shift(dx, dy), row_units, straps })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn spaces(c: &[Rect]) -> (i64, i64) {
        let mut xs: Vec<i64> = c.iter().map(|r| r.x0).collect();
        let mut ys: Vec<i64> = c.iter().map(|r| r.y0).collect();
        for v in [&mut xs, &mut ys] {
            v.sort();
            v.dedup();
        }
        let gap = |v: &[i64]| v.windows(2).map(|w| w[1] - w[0] - V_SIZE).min().unwrap_or(i64::MAX);
        (gap(&xs), gap(&ys))
    }

    #[test]
    fn landing_of_three_by_two_keeps_the_small_space() {
        // A base landing, 1.2 x 1.0 um: 3 x 2 cuts at 0.22 um.
        let c = via_cuts(&Rect::new(0, 0, 1200, 1000), 50, 50);
        assert_eq!(c.len(), 6);
        assert_eq!(spaces(&c), (V_SPACE, V_SPACE));
        // A collector landing, 1.2 x 1.2 um: 3 x 3 is not more than 3 x 3.
        let c = via_cuts(&Rect::new(0, 0, 1200, 1200), 50, 50);
        assert_eq!((c.len(), spaces(&c)), (9, (V_SPACE, V_SPACE)));
        // Just past it: room for 4 x 4 at 0.22 um must spread one direction.
        let c = via_cuts(&Rect::new(0, 0, 1520, 1520), 50, 50);
        assert!(spaces(&c).0.max(spaces(&c).1) >= V_SPACE_ARRAY, "{:?}", spaces(&c));
    }

    #[test]
    fn array_past_three_by_three_spreads_one_direction() {
        // 4 um square: more than 3 x 3 at 0.22 um, so one direction at 0.29 um.
        let c = via_cuts(&Rect::new(0, 0, 4000, 4000), 50, 50);
        let (sx, sy) = spaces(&c);
        assert!(sx >= V_SPACE && sy >= V_SPACE, "{sx} {sy}");
        assert!(sx.max(sy) >= V_SPACE_ARRAY, "{sx} {sy}");
        assert!(sx.min(sy) < V_SPACE_ARRAY, "one direction may stay at 0.22 um: {sx} {sy}");
        // Wide and flat (the emitter plate of a 10-stripe unit): 3 rows stay tight.
        let e = via_cuts(&Rect::new(0, 0, 18500, 1555), 100, 100);
        assert_eq!(spaces(&e).1, V_SPACE);
        assert_eq!(e.len() % 3, 0);
    }

    #[test]
    fn region_too_small_for_a_cut_gives_none() {
        assert!(via_cuts(&Rect::new(0, 0, 280, 280), 50, 50).is_empty());
    }
}
