//! The design record, lna.toml. Each command reads the whole record and writes
//! only its own section. An unknown key, a missing key or a value out of range
//! is an error that names the key.

use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub kit: String,
    pub device: String,
    pub size: Size,
    pub layout: Layout,
}

/// Unit size of the Q1 and Q2 arrays.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Size {
    /// Emitter stripes of one npn13G2 unit (the kit's emitter-length knob).
    pub nx: u32,
    /// Units in parallel in one array.
    pub m: u32,
    /// The rest is what `sura size` found, kept beside nx and m so that the
    /// record says where they came from. Absent in a hand-set record.
    #[serde(default)]
    pub jc_ma_um2: Option<f64>,
    #[serde(default)]
    pub ic_unit_ma: Option<f64>,
    #[serde(default)]
    pub rsopt_ohm: Option<f64>,
    #[serde(default)]
    pub ropt_ohm: Option<f64>,
    #[serde(default)]
    pub ropt_reached: Option<bool>,
    #[serde(default)]
    pub fmin_db: Option<f64>,
    #[serde(default)]
    pub m_db: Option<f64>,
    #[serde(default)]
    pub m_cost_db: Option<f64>,
    #[serde(default)]
    pub le_nh: Option<f64>,
    #[serde(default)]
    pub le_wires: Option<u32>,
    #[serde(default)]
    pub le_length_mm: Option<f64>,
    #[serde(default)]
    pub le_pitch_um: Option<f64>,
    #[serde(default)]
    pub lb_nh: Option<f64>,
    #[serde(default)]
    pub tol_fmin_db: Option<f64>,
    #[serde(default)]
    pub tol_ropt: Option<f64>,
}

/// Settings of the npn_array tile.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Layout {
    pub rows: u32,
    pub pitch_x_um: f64,
    pub pitch_y_um: f64,
    pub dummies_per_row_end: u32,
    pub guard_ring_width_um: f64,
}

/// The device SURA sizes and tiles.
pub const DEVICE: &str = "npn13G2";

impl Design {
    pub fn load(path: &Path) -> Result<Design> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read the design record {}", path.display()))?;
        Design::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    pub fn parse(text: &str) -> Result<Design> {
        let d: Design = toml::from_str(text).context("the design record does not parse")?;
        d.validate()?;
        Ok(d)
    }

    fn validate(&self) -> Result<()> {
        if self.device != DEVICE {
            bail!("device = {:?}: SURA tiles only {DEVICE}", self.device);
        }
        let s = &self.size;
        if !(1..=10).contains(&s.nx) {
            bail!("size.nx = {}: npn13G2 has 1 to 10 emitter stripes", s.nx);
        }
        if s.m == 0 {
            bail!("size.m = 0: an array needs at least one unit");
        }
        if s.m > 1024 {
            bail!("size.m = {}: more than 1024 units is no LNA array", s.m);
        }
        let l = &self.layout;
        if l.rows == 0 {
            bail!("layout.rows = 0: an array needs at least one row");
        }
        if l.rows > s.m {
            bail!("layout.rows = {} is more than size.m = {}: a row would hold no unit", l.rows, s.m);
        }
        if !(1..=4).contains(&l.dummies_per_row_end) {
            bail!("layout.dummies_per_row_end = {}: 1 to 4", l.dummies_per_row_end);
        }
        if !(l.pitch_x_um.is_finite() && l.pitch_x_um > 0.0) {
            bail!("layout.pitch_x_um = {}: must be a positive length", l.pitch_x_um);
        }
        if !(l.pitch_y_um.is_finite() && l.pitch_y_um > 0.0) {
            bail!("layout.pitch_y_um = {}: must be a positive length", l.pitch_y_um);
        }
        let w = l.guard_ring_width_um;
        if !(w.is_finite() && (0.5..=5.0).contains(&w)) {
            bail!("layout.guard_ring_width_um = {w}: 0.5 to 5 um (a contact row needs 0.3 um, and the ring is a tie, not a plate)");
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
kit = "ihp-sg13g2"
device = "npn13G2"
[size]
nx = 10
m = 16
[layout]
rows = 4
pitch_x_um = 22.45
pitch_y_um = 6.21
dummies_per_row_end = 1
guard_ring_width_um = 1.0
"#;

    fn err_of(text: &str) -> String {
        format!("{:#}", Design::parse(text).unwrap_err())
    }

    #[test]
    fn good_record_parses() {
        let d = Design::parse(GOOD).unwrap();
        assert_eq!((d.size.nx, d.size.m, d.layout.rows), (10, 16, 4));
    }

    #[test]
    fn the_committed_record_parses() {
        let d = Design::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/lna.toml"))).unwrap();
        assert_eq!(d.kit, "ihp-sg13g2");
    }

    #[test]
    fn unknown_key_fails() {
        let e = err_of(&GOOD.replace("m = 16", "m = 16\nmm = 3"));
        assert!(e.contains("unknown field") && e.contains("mm"), "{e}");
    }

    #[test]
    fn missing_key_fails() {
        let e = err_of(&GOOD.replace("rows = 4\n", ""));
        assert!(e.contains("missing field") && e.contains("rows"), "{e}");
    }

    #[test]
    fn m_zero_fails() {
        let e = err_of(&GOOD.replace("m = 16", "m = 0"));
        assert!(e.contains("size.m = 0"), "{e}");
    }

    #[test]
    fn nx_just_outside_range_fails_and_edges_pass() {
        assert!(err_of(&GOOD.replace("nx = 10", "nx = 11")).contains("size.nx = 11"));
        assert!(err_of(&GOOD.replace("nx = 10", "nx = 0")).contains("size.nx = 0"));
        assert!(Design::parse(&GOOD.replace("nx = 10", "nx = 1")).is_ok());
    }

    #[test]
    fn negative_value_fails() {
        // A negative count is no u32: toml's error names the key.
        let e = err_of(&GOOD.replace("m = 16", "m = -16"));
        assert!(e.contains("m"), "{e}");
        let e = err_of(&GOOD.replace("pitch_y_um = 6.21", "pitch_y_um = -6.21"));
        assert!(e.contains("pitch_y_um"), "{e}");
    }

    #[test]
    fn garbled_record_fails() {
        let e = err_of("kit = \"ihp-sg13g2\"\n[size\nnx = 10");
        assert!(e.contains("does not parse"), "{e}");
    }

    #[test]
    fn rows_more_than_units_fails() {
        let e = err_of(&GOOD.replace("m = 16", "m = 3"));
        assert!(e.contains("layout.rows = 4 is more than size.m = 3"), "{e}");
    }

    #[test]
    fn guard_ring_just_too_narrow_fails() {
        let e = err_of(&GOOD.replace("guard_ring_width_um = 1.0", "guard_ring_width_um = 0.49"));
        assert!(e.contains("guard_ring_width_um = 0.49"), "{e}");
    }
}
