use super::geom::*;
use anyhow::{anyhow, bail, Context, Result};
use gds21::{GdsElement, GdsLibrary, GdsStruct};
use std::path::Path;

pub const LEAF_CELL: &str = "npn_unit"; // drawn by kit/ihp-sg13g2/npn_unit.py

#[derive(Debug, Clone)]
pub struct Leaf {
    pub cell: GdsStruct,
    pub c: Rect, // collector bar, Metal1
    pub b: Rect, // base bar, Metal1
    pub e: Rect, // emitter plate, Metal2
    pub trans: Rect,
    pub tie: Rect, // outer edge of the substrate-tie ring (Activ)
    pub tie_width: i64,
    pub metal: Rect, // bounding box of all Metal1 and Metal2
    pub metal_shapes: Vec<(Layer, Rect)>,
    pub bbox: Rect,
}

fn bbox_of(points: &[gds21::GdsPoint]) -> Rect {
    let xs = points.iter().map(|p| p.x as i64);
    let ys = points.iter().map(|p| p.y as i64);
    Rect::new(xs.clone().min().unwrap(), ys.clone().min().unwrap(), xs.max().unwrap(), ys.max().unwrap())
}

impl Leaf {
    pub fn load(path: &Path) -> Result<Leaf> {
        if !path.is_file() {
            bail!("leaf {} not found: the leaf script did not write it", path.display());
        }
        let bytes = std::fs::read(path).with_context(|| format!("cannot read leaf {}", path.display()))?;
        Leaf::from_bytes(bytes).with_context(|| format!("in leaf {}", path.display()))
    }

    pub fn from_bytes(bytes: Vec<u8>) -> Result<Leaf> {
        let lib = GdsLibrary::from_bytes(bytes).map_err(|e| anyhow!("the leaf is no readable GDS: {e:?}"))?;
        let cell = lib
            .structs
            .iter()
            .find(|s| s.name == LEAF_CELL)
            .cloned()
            .ok_or_else(|| anyhow!("the leaf has no cell {LEAF_CELL}"))?;
        Leaf::from_cell(cell)
    }

    pub fn from_cell(cell: GdsStruct) -> Result<Leaf> {
        // Shapes, texts and the tie ring
        let mut shapes: Vec<(Layer, Rect, usize)> = vec![];
        let mut texts: Vec<(String, i64, i64)> = vec![];
        let mut tie: Option<(Rect, i64)> = None;
        for el in &cell.elems {
            match el {
                GdsElement::GdsBoundary(b) => {
                    let l = Layer(b.layer, b.datatype);
                    let r = bbox_of(&b.xy);
                    if l == ACTIV && b.xy.len() > 5 {
                        // The tie ring is one polygon with a slit: its inner edge is
                        // the second coordinate in from each side.
                        let mut xs: Vec<i64> = b.xy.iter().map(|p| p.x as i64).collect();
                        xs.sort();
                        xs.dedup();
                        if xs.len() >= 4 {
                            let w = xs[1] - xs[0];
                            if tie.is_none_or(|(t, _)| r.w() * r.h() > t.w() * t.h()) {
                                tie = Some((r, w));
                            }
                        }
                    }
                    shapes.push((l, r, b.xy.len()));
                }
                GdsElement::GdsTextElem(t) if Layer(t.layer, t.texttype) == TEXT => {
                    texts.push((t.string.clone(), t.xy.x as i64, t.xy.y as i64));
                }
                GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_) => {
                    bail!("cell {LEAF_CELL} holds instances; the leaf script flattens the PCell")
                }
                _ => {}
            }
        }

        // Terminals by their labels
        let pin_m1: Vec<Rect> = shapes.iter().filter(|(l, _, _)| *l == pin_of(M1)).map(|(_, r, _)| *r).collect();
        let labelled = |name: &str| -> Result<Rect> {
            let (_, x, y) =
                texts.iter().find(|(s, _, _)| s == name).ok_or_else(|| anyhow!("no {name} label on the TEXT layer"))?;
            pin_m1
                .iter()
                .copied()
                .find(|r| r.contains_point(*x, *y))
                .ok_or_else(|| anyhow!("label {name} lies on no Metal1 pin"))
        };
        let c = labelled("C")?;
        let b = labelled("B")?;
        let e_shapes: Vec<Rect> = shapes.iter().filter(|(l, _, _)| *l == M2).map(|(_, r, _)| *r).collect();
        if e_shapes.len() != 1 {
            bail!("expected one Metal2 emitter plate, found {}", e_shapes.len());
        }
        let e = e_shapes[0];

        // Marker, tie ring and extents
        let trans = shapes
            .iter()
            .find(|(l, _, _)| *l == TRANS)
            .map(|(_, r, _)| *r)
            .ok_or_else(|| anyhow!("no TRANS marker"))?;
        let (tie, tie_width) = tie.ok_or_else(|| anyhow!("no substrate-tie ring on Activ"))?;
        let metal_shapes: Vec<(Layer, Rect)> =
            shapes.iter().filter(|(l, _, _)| METALS.iter().any(|(m, _)| m == l)).map(|(l, r, _)| (*l, *r)).collect();
        let metal =
            metal_shapes.iter().map(|(_, r)| *r).reduce(|a, r| a.union(&r)).ok_or_else(|| anyhow!("no metal"))?;
        let bbox = shapes.iter().map(|(_, r, _)| *r).reduce(|a, r| a.union(&r)).unwrap();
        if !(c.y0 > e.y1 && b.y1 < e.y0) {
            bail!("expected the collector bar above and the base bar below the emitter plate");
        }
        Ok(Leaf { cell, c, b, e, trans, tie, tie_width, metal, metal_shapes, bbox })
    }
}
