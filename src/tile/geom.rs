// LAYERS

/// GDS layer and datatype.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub struct Layer(pub i16, pub i16);

// Layer numbers from the kit's layer map (libs.tech/klayout/tech/sg13g2.map).
pub const ACTIV: Layer = Layer(1, 0);
pub const PSD: Layer = Layer(14, 0);
pub const CONT: Layer = Layer(6, 0);
pub const TRANS: Layer = Layer(26, 0);
pub const TEXT: Layer = Layer(63, 0);
pub const M1: Layer = Layer(8, 0);
pub const V1: Layer = Layer(19, 0);
pub const M2: Layer = Layer(10, 0);
pub const V2: Layer = Layer(29, 0);
pub const M3: Layer = Layer(30, 0);
pub const V3: Layer = Layer(49, 0);
pub const M4: Layer = Layer(50, 0);
pub const V4: Layer = Layer(66, 0);
pub const M5: Layer = Layer(67, 0);
pub const TV1: Layer = Layer(125, 0);
pub const TM1: Layer = Layer(126, 0);

/// Routing metals, bottom up, with their LEF names.
pub const METALS: &[(Layer, &str)] =
    &[(M1, "Metal1"), (M2, "Metal2"), (M3, "Metal3"), (M4, "Metal4"), (M5, "Metal5"), (TM1, "TopMetal1")];

/// The pin (datatype 2) and label (datatype 25) layers of a metal.
pub fn pin_of(metal: Layer) -> Layer {
    Layer(metal.0, 2)
}

pub fn label_of(metal: Layer) -> Layer {
    Layer(metal.0, 25)
}

// RECTANGLES

pub const GRID: i64 = 5; // manufacturing grid of SG13G2, nm

/// In database units of 1 nm.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    pub x0: i64,
    pub y0: i64,
    pub x1: i64,
    pub y1: i64,
}

impl Rect {
    pub fn new(x0: i64, y0: i64, x1: i64, y1: i64) -> Rect {
        Rect { x0: x0.min(x1), y0: y0.min(y1), x1: x0.max(x1), y1: y0.max(y1) }
    }
    pub fn w(&self) -> i64 {
        self.x1 - self.x0
    }
    pub fn h(&self) -> i64 {
        self.y1 - self.y0
    }
    pub fn shift(&self, dx: i64, dy: i64) -> Rect {
        Rect::new(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)
    }
    pub fn grow(&self, by: i64) -> Rect {
        Rect::new(self.x0 - by, self.y0 - by, self.x1 + by, self.y1 + by)
    }
    pub fn union(&self, other: &Rect) -> Rect {
        Rect::new(self.x0.min(other.x0), self.y0.min(other.y0), self.x1.max(other.x1), self.y1.max(other.y1))
    }
    pub fn intersect(&self, other: &Rect) -> Option<Rect> {
        let r = Rect {
            x0: self.x0.max(other.x0),
            y0: self.y0.max(other.y0),
            x1: self.x1.min(other.x1),
            y1: self.y1.min(other.y1),
        };
        (r.x0 < r.x1 && r.y0 < r.y1).then_some(r)
    }
    /// Shares area or an edge with `other`.
    pub fn touches(&self, other: &Rect) -> bool {
        self.x0 <= other.x1 && other.x0 <= self.x1 && self.y0 <= other.y1 && other.y0 <= self.y1
    }
    pub fn contains_point(&self, x: i64, y: i64) -> bool {
        self.x0 <= x && x <= self.x1 && self.y0 <= y && y <= self.y1
    }
    pub fn centre(&self) -> (i64, i64) {
        (snap((self.x0 + self.x1) / 2), snap((self.y0 + self.y1) / 2))
    }
}

pub fn snap(value: i64) -> i64 {
    value.div_euclid(GRID) * GRID
}

// CUT ARRAYS

/// Square cuts of side `size` at pitch `size + space`, filling `region` shrunk
/// by `mx` at its left and right and `my` at its bottom and top, centred on the
/// grid. Empty when not even one fits.
pub fn cut_array(region: &Rect, size: i64, space: i64, mx: i64, my: i64) -> Vec<Rect> {
    cut_array_xy(region, size, (space, space), mx, my)
}

/// As `cut_array`, with its own space along x and along y.
pub fn cut_array_xy(region: &Rect, size: i64, space: (i64, i64), mx: i64, my: i64) -> Vec<Rect> {
    let inner = Rect { x0: region.x0 + mx, y0: region.y0 + my, x1: region.x1 - mx, y1: region.y1 - my };
    if inner.w() < size || inner.h() < size {
        return vec![];
    }
    let (px, py) = (size + space.0, size + space.1);
    let nx = (inner.w() - size) / px + 1;
    let ny = (inner.h() - size) / py + 1;
    // Centre the array, rounding up to the grid so no cut leaves the region.
    let sx = inner.x0 + ceil_grid((inner.w() - (size + (nx - 1) * px)) / 2);
    let sy = inner.y0 + ceil_grid((inner.h() - (size + (ny - 1) * py)) / 2);
    let mut cuts = Vec::with_capacity((nx * ny) as usize);
    for j in 0..ny {
        for i in 0..nx {
            let x = sx + i * px;
            let y = sy + j * py;
            let c = Rect::new(x, y, x + size, y + size);
            if c.x1 <= inner.x1 && c.y1 <= inner.y1 {
                cuts.push(c);
            }
        }
    }
    cuts
}

fn ceil_grid(value: i64) -> i64 {
    (value + GRID - 1).div_euclid(GRID) * GRID
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn cut_array_keeps_margin_and_grid() {
        let r = Rect::new(0, 0, 1200, 1000);
        let cuts = cut_array(&r, 190, 290, 50, 50);
        assert_eq!(cuts.len(), 4);
        for c in &cuts {
            assert!(c.x0 >= 50 && c.y0 >= 50 && c.x1 <= 1150 && c.y1 <= 950, "{c:?}");
            assert_eq!((c.x0 % GRID, c.y0 % GRID), (0, 0));
        }
    }

    #[test]
    fn cut_array_too_small_is_empty() {
        assert!(cut_array(&Rect::new(0, 0, 280, 280), 190, 220, 50, 50).is_empty());
        assert_eq!(cut_array(&Rect::new(0, 0, 290, 290), 190, 220, 50, 50).len(), 1);
    }
}
