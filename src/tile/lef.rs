//! The LEF abstract of npn_array: its size, each pin on its own net's metal, and
//! obstructions over every other piece of metal.

use super::array::{Array, Pin};
use super::geom::*;
use super::leaf::Leaf;
use super::TOP_CELL;
use anyhow::{anyhow, Result};
use lef21::*;

fn dec(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn rect(r: &Rect) -> LefGeometry {
    LefGeometry::Shape(LefShape::Rect(LefPoint::new(dec(r.x0), dec(r.y0)), LefPoint::new(dec(r.x1), dec(r.y1))))
}

fn layer_name(l: Layer) -> &'static str {
    METALS.iter().find(|(m, _)| *m == l).map(|(_, n)| *n).expect("a routing metal")
}

fn geometries(metal: Layer, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer_name(metal).into(),
        geometries: rects.iter().map(rect).collect(),
        ..Default::default()
    }
}

fn pin(p: &Pin) -> LefPin {
    let (direction, use_) = match p.name {
        "vss" => (LefPinDirection::Inout, LefPinUse::Ground),
        "b" => (LefPinDirection::Input, LefPinUse::Analog),
        _ => (LefPinDirection::Inout, LefPinUse::Analog),
    };
    LefPin {
        name: p.name.into(),
        ports: vec![LefPort { class: None, layers: vec![geometries(p.metal, &p.rects)] }],
        direction: Some(direction),
        use_: Some(use_),
        ..Default::default()
    }
}

pub fn write(leaf: &Leaf, array: &Array) -> Result<String> {
    let mut obs: Vec<(Layer, Rect)> = vec![];
    // Each placed unit's own metal, as its outline on each metal.
    for p in &array.placements {
        for (m, _) in METALS {
            let r = leaf.metal_shapes.iter().filter(|(l, _)| l == m).map(|(_, r)| *r).reduce(|a, r| a.union(&r));
            if let Some(r) = r {
                obs.push((*m, r.shift(p.x, p.y)));
            }
        }
    }
    // Drawn metal that is not a pin shape.
    for (l, r) in &array.shapes {
        let is_metal = METALS.iter().any(|(m, _)| m == l);
        let is_pin = array.pins.iter().any(|p| p.metal == *l && p.rects.contains(r));
        if is_metal && !is_pin {
            obs.push((*l, *r));
        }
    }
    let mut macro_ = LefMacro::new(TOP_CELL);
    macro_.class = Some(LefMacroClass::Block { tp: None });
    macro_.origin = Some(LefPoint::new(dec(0), dec(0)));
    macro_.size = Some((dec(array.bbox.w()), dec(array.bbox.h())));
    macro_.pins = array.pins.iter().map(pin).collect();
    for (m, _) in METALS {
        let rects: Vec<Rect> = obs.iter().filter(|(l, _)| l == m).map(|(_, r)| *r).collect();
        if !rects.is_empty() {
            macro_.obs.push(geometries(*m, &rects));
        }
    }
    let lib = LefLibrary { macros: vec![macro_], version: Some(LefDecimal::new(58, 1)), ..Default::default() };
    let text = lib.to_string().map_err(|e| anyhow!("LEF of {TOP_CELL}: {e:?}"))?;
    // lef21 0.2.0 writes "MACRO name ;", which is no LEF (the statement takes no
    // semicolon) and which lef21's own reader refuses.
    let bad = format!("MACRO {TOP_CELL} ; ");
    if !text.contains(&bad) {
        return Err(anyhow!("LEF of {TOP_CELL}: no MACRO line in what lef21 wrote"));
    }
    Ok(text.replacen(&bad, &format!("MACRO {TOP_CELL}"), 1))
}
