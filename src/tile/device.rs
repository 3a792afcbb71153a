use super::geom::*;
use anyhow::{anyhow, bail, Result};
use gds21::{GdsElement, GdsLibrary, GdsStruct};

/// The kit devices that lna_bias holds, with their terminals in the order of
/// the kit's subcircuit pins (the substrate or well pin is no terminal here).
pub const KINDS: [(&str, &[&str]); 7] = [
    ("rppd", &["1", "2"]),
    ("rsil", &["1", "2"]),
    ("cap_cmim", &["1", "2"]),
    ("sg13_hv_nmos", &["D", "G", "S"]),
    ("sg13_hv_pmos", &["D", "G", "S"]),
    ("ptap1", &["TAP"]),
    ("ntap1", &["TAP"]),
];

pub fn terminals_of(kind: &str) -> Result<&'static [&'static str]> {
    KINDS.iter().find(|(k, _)| *k == kind).map(|(_, t)| *t).ok_or_else(|| {
        let kinds: Vec<&str> = KINDS.iter().map(|(k, _)| *k).collect();
        anyhow!("no leaf script for kit device {kind:?} (there are {})", kinds.join(", "))
    })
}

// A MIM's top plate is on TopMetal1, its bottom plate on Metal5.
fn terminal_layer(kind: &str, terminal: &str) -> Layer {
    match (kind, terminal) {
        ("cap_cmim", "1") => TM1,
        ("cap_cmim", _) => M5,
        _ => M1,
    }
}

#[derive(Debug, Clone, PartialEq)]
pub struct Terminal {
    pub name: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// A kit device drawn by its leaf script: plain shapes, the labels taken off.
#[derive(Debug, Clone)]
pub struct DeviceLeaf {
    pub kind: String,
    pub cell: GdsStruct,
    pub bbox: Rect,
    pub terminals: Vec<Terminal>,
    pub shapes: Vec<(Layer, Rect)>, // bounding box of every boundary
}

pub fn bbox_of(points: &[gds21::GdsPoint]) -> Rect {
    let xs = points.iter().map(|p| p.x as i64);
    let ys = points.iter().map(|p| p.y as i64);
    Rect::new(
        xs.clone().min().unwrap_or(0),
        ys.clone().min().unwrap_or(0),
        xs.max().unwrap_or(0),
        ys.max().unwrap_or(0),
    )
}

// Four corners on the axes, closed or not
fn is_rectangle(points: &[gds21::GdsPoint]) -> bool {
    let mut p: Vec<(i32, i32)> = points.iter().map(|q| (q.x, q.y)).collect();
    if p.len() == 5 && p[0] == p[4] {
        p.pop();
    }
    p.len() == 4
        && (0..4).all(|i| {
            let (a, b) = (p[i], p[(i + 1) % 4]);
            (a.0 == b.0) != (a.1 == b.1)
        })
}

impl DeviceLeaf {
    pub fn from_bytes(kind: &str, name: &str, bytes: Vec<u8>) -> Result<DeviceLeaf> {
        let lib = GdsLibrary::from_bytes(bytes).map_err(|e| anyhow!("the leaf {name} is no readable GDS: {e:?}"))?;
        if lib.structs.len() != 1 {
            bail!("the leaf {name} holds {} cells, not one", lib.structs.len());
        }
        let mut cell = lib.structs[0].clone();
        if cell.name != name {
            bail!("the leaf's cell is {:?}, not {name:?}", cell.name);
        }

        // Shapes and labels
        let mut shapes = vec![];
        let mut rectangles = vec![];
        let mut labels: Vec<(String, i64, i64)> = vec![];
        for el in &cell.elems {
            match el {
                GdsElement::GdsBoundary(b) => {
                    shapes.push((Layer(b.layer, b.datatype), bbox_of(&b.xy)));
                    rectangles.push(is_rectangle(&b.xy));
                }
                GdsElement::GdsTextElem(t) if Layer(t.layer, t.texttype) == TEXT => {
                    labels.push((t.string.clone(), t.xy.x as i64, t.xy.y as i64));
                }
                GdsElement::GdsTextElem(t) => bail!("the leaf {name} has a label {:?} off the TEXT layer", t.string),
                GdsElement::GdsBox(_) | GdsElement::GdsPath(_) | GdsElement::GdsNode(_) => {
                    bail!("the leaf {name} holds a shape that is no boundary")
                }
                GdsElement::GdsStructRef(_) | GdsElement::GdsArrayRef(_) => {
                    bail!("the leaf {name} holds instances; its script flattens the PCell")
                }
            }
        }
        if shapes.is_empty() {
            bail!("the leaf {name} holds no shape");
        }

        // Terminals by their labels, each on the metal that it names
        let mut terminals = vec![];
        for t in terminals_of(kind)? {
            let found: Vec<&(String, i64, i64)> = labels.iter().filter(|(s, _, _)| s == t).collect();
            let [(_, x, y)] = found[..] else {
                bail!("the leaf {name} has {} labels {t:?}, not one", found.len());
            };
            let layer = terminal_layer(kind, t);
            let under: Vec<usize> =
                (0..shapes.len()).filter(|&i| shapes[i].0 == layer && shapes[i].1.contains_point(*x, *y)).collect();
            // A terminal is read by outlines, so only rectangles are taken.
            if let Some(&i) = under.iter().find(|&&i| !rectangles[i]) {
                bail!(
                    "in the leaf {name}, label {t:?} lies on a shape of layer {layer:?} that is no rectangle: {:?}",
                    shapes[i].1
                );
            }
            let rect = under
                .iter()
                .map(|&i| shapes[i].1)
                .reduce(|a, r| a.union(&r))
                .ok_or_else(|| anyhow!("in the leaf {name}, label {t:?} lies on no shape of layer {layer:?}"))?;
            terminals.push(Terminal { name: t.to_string(), layer, rect });
        }
        if let Some((s, _, _)) = labels.iter().find(|(s, _, _)| !terminals.iter().any(|t| &t.name == s)) {
            bail!("the leaf {name} has a label {s:?} that names no terminal of {kind}");
        }

        cell.elems.retain(|e| !matches!(e, GdsElement::GdsTextElem(_)));
        let bbox = shapes.iter().map(|(_, r)| *r).reduce(|a, r| a.union(&r)).unwrap();
        Ok(DeviceLeaf { kind: kind.into(), cell, bbox, terminals, shapes })
    }

    pub fn terminal(&self, name: &str) -> &Terminal {
        self.terminals.iter().find(|t| t.name == name).expect("a terminal of the leaf's kind")
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tile::boundary as drawn;
    use gds21::{GdsPoint, GdsTextElem};

    fn label(s: &str, x: i32, y: i32) -> GdsElement {
        GdsElement::GdsTextElem(GdsTextElem {
            string: s.into(),
            layer: TEXT.0,
            texttype: TEXT.1,
            xy: GdsPoint::new(x, y),
            ..Default::default()
        })
    }

    fn bytes(elems: Vec<GdsElement>) -> Vec<u8> {
        let mut cell = GdsStruct::new("r1");
        cell.elems = elems;
        let mut lib = GdsLibrary::new("t");
        lib.structs.push(cell);
        let mut out = vec![];
        lib.write(&mut out).unwrap();
        out
    }

    fn resistor() -> Vec<GdsElement> {
        vec![
            drawn(M1, &Rect::new(20, -430, 480, -130)),
            drawn(M1, &Rect::new(20, 9705, 480, 10005)),
            drawn(Layer(5, 0), &Rect::new(0, -430, 500, 10005)),
            label("1", 250, -280),
            label("2", 250, 9855),
        ]
    }

    #[test]
    fn terminals_by_label_and_labels_taken_off() {
        let leaf = DeviceLeaf::from_bytes("rppd", "r1", bytes(resistor())).unwrap();
        assert_eq!(leaf.terminal("1").rect, Rect::new(20, -430, 480, -130));
        assert_eq!(leaf.terminal("2").layer, M1);
        assert_eq!(leaf.bbox, Rect::new(0, -430, 500, 10005));
        assert!(leaf.cell.elems.iter().all(|e| !matches!(e, GdsElement::GdsTextElem(_))));
    }

    #[test]
    fn a_missing_twice_or_stray_label_fails() {
        let mut missing = resistor();
        missing.pop();
        let mut twice = resistor();
        twice.push(label("2", 250, 9800));
        let mut stray = resistor();
        stray.push(label("3", 250, 9800));
        let mut off = resistor();
        off[4] = label("2", 250, 5000);
        for (case, elems, says) in [
            ("missing", missing, "0 labels"),
            ("twice", twice, "2 labels"),
            ("stray", stray, "\"3\""),
            ("off", off, "no shape"),
        ] {
            let e = format!("{:#}", DeviceLeaf::from_bytes("rppd", "r1", bytes(elems)).unwrap_err());
            assert!(e.contains(says), "{case}: {e}");
        }
        assert!(DeviceLeaf::from_bytes("rppd", "r1", b"garbled".to_vec()).is_err());
        assert!(DeviceLeaf::from_bytes("rppd", "other", bytes(resistor())).is_err());
        assert!(terminals_of("nokit_res").is_err());

        // An L-shaped head around the label point
        let mut bent = resistor();
        bent[0] = GdsElement::GdsBoundary(gds21::GdsBoundary {
            layer: M1.0,
            datatype: M1.1,
            xy: [(20, -430), (480, -430), (480, -280), (300, -280), (300, -130), (20, -130), (20, -430)]
                .iter()
                .map(|&(x, y)| GdsPoint::new(x, y))
                .collect(),
            ..Default::default()
        });
        let e = format!("{:#}", DeviceLeaf::from_bytes("rppd", "r1", bytes(bent)).unwrap_err());
        assert!(e.contains("no rectangle"), "{e}");
    }
}
