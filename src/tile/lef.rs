use super::array::{Array, Pin};
use super::geom::*;
use super::leaf::Leaf;
use super::TOP_CELL;
use anyhow::{anyhow, Result};
use lef21::*;

fn dec(nm: i64) -> LefDecimal {
    LefDecimal::new(nm, 3)
}

fn rect(rect: &Rect) -> LefGeometry {
    let (lower, upper) = (LefPoint::new(dec(rect.x0), dec(rect.y0)), LefPoint::new(dec(rect.x1), dec(rect.y1)));
    LefGeometry::Shape(LefShape::Rect(lower, upper))
}

fn layer_name(layer: Layer) -> &'static str {
    METALS.iter().find(|(m, _)| *m == layer).map(|(_, n)| *n).expect("a routing metal")
}

pub(super) fn geometries(metal: Layer, rects: &[Rect]) -> LefLayerGeometries {
    LefLayerGeometries {
        layer_name: layer_name(metal).into(),
        geometries: rects.iter().map(rect).collect(),
        ..Default::default()
    }
}

fn pin(pin: &Pin) -> LefPin {
    let (direction, use_) = match pin.name {
        "vss" => (LefPinDirection::Inout, LefPinUse::Ground),
        "b" => (LefPinDirection::Input, LefPinUse::Analog),
        _ => (LefPinDirection::Inout, LefPinUse::Analog),
    };
    LefPin {
        name: pin.name.into(),
        ports: vec![LefPort { class: None, layers: vec![geometries(pin.metal, &pin.rects)] }],
        direction: Some(direction),
        use_: Some(use_),
        ..Default::default()
    }
}

pub fn write(leaf: &Leaf, array: &Array) -> Result<String> {
    // Obstructions: unit outlines per metal
    let mut obs: Vec<(Layer, Rect)> = vec![];
    for p in &array.placements {
        for (m, _) in METALS {
            let r = leaf.metal_shapes.iter().filter(|(l, _)| l == m).map(|(_, r)| *r).reduce(|a, r| a.union(&r));
            if let Some(r) = r {
                obs.push((*m, r.shift(p.x, p.y)));
            }
        }
    }

    // Obstructions: drawn metal off the pins
    for (l, r) in &array.shapes {
        let is_metal = METALS.iter().any(|(m, _)| m == l);
        let is_pin = array.pins.iter().any(|p| p.metal == *l && p.rects.contains(r));
        if is_metal && !is_pin {
            obs.push((*l, *r));
        }
    }

    // Macro
    let mut macro_ = block(TOP_CELL, &array.bbox);
    macro_.pins = array.pins.iter().map(pin).collect();
    for (m, _) in METALS {
        let rects: Vec<Rect> = obs.iter().filter(|(l, _)| l == m).map(|(_, r)| *r).collect();
        if !rects.is_empty() {
            macro_.obs.push(geometries(*m, &rects));
        }
    }
    text_of(macro_)
}

/// A block macro of the outline's size, origin at 0, 0.
pub(super) fn block(name: &str, outline: &Rect) -> LefMacro {
    let mut macro_ = LefMacro::new(name);
    macro_.class = Some(LefMacroClass::Block { tp: None });
    macro_.origin = Some(LefPoint::new(dec(0), dec(0)));
    macro_.size = Some((dec(outline.w()), dec(outline.h())));
    macro_
}

/// A pin of a block on one rectangle, with the use and direction of its port.
pub(super) fn port_pin(name: &str, metal: Layer, rect: &Rect) -> LefPin {
    let use_ = match name {
        "vss" | "gnd_dec" => LefPinUse::Ground,
        "vdd" => LefPinUse::Power,
        "t0" | "t1" | "t2" | "t3" => LefPinUse::Signal,
        _ => LefPinUse::Analog,
    };
    let direction = match name {
        "rf_in" | "t0" | "t1" | "t2" | "t3" => LefPinDirection::Input,
        "rf_out" => LefPinDirection::Output { tristate: false },
        _ => LefPinDirection::Inout,
    };
    LefPin {
        name: name.into(),
        ports: vec![LefPort { class: None, layers: vec![geometries(metal, &[*rect])] }],
        direction: Some(direction),
        use_: Some(use_),
        ..Default::default()
    }
}

/// The LEF text of one macro.
pub(super) fn text_of(macro_: LefMacro) -> Result<String> {
    let name = macro_.name.clone();
    let lib = LefLibrary { macros: vec![macro_], version: Some(LefDecimal::new(58, 1)), ..Default::default() };
    let text = lib.to_string().map_err(|e| anyhow!("LEF of {name}: {e:?}"))?;
    // Drop the semicolon that lef21 0.2.0 writes in "MACRO name ;". LEF has none
    // there, and lef21's own reader refuses it.
    let bad = format!("MACRO {name} ; ");
    if !text.contains(&bad) {
        return Err(anyhow!("LEF of {name}: no MACRO line in what lef21 wrote"));
    }
    Ok(text.replacen(&bad, &format!("MACRO {name}"), 1))
}
