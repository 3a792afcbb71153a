use crate::kit::{DEVICE, IC_MAX_STRIPE_MA, JC_MAX_MA_UM2, NX_MAX};
use anyhow::{anyhow, bail, Context, Result};
use serde::Deserialize;
use std::path::Path;

pub const WIRES_MAX: u32 = 8; // bond wires on one pad
pub const CODE_MAX: u32 = 15; // highest code of the 4-bit trim

// RECORD

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Design {
    pub kit: String,
    pub device: String,
    pub size: Size,
    pub layout: Layout,
    #[serde(default)]
    pub net: Option<Circuit>, // written by `sura net` where absent
    #[serde(default)]
    pub assumptions: Option<Assumptions>,
    #[serde(default)]
    pub currents: Option<Currents>, // written by `sura net`
}

// CURRENTS

/// DC current into every terminal of lna_core's and lna_bias's instances, in
/// mA and in the netlist's terminal order, at the corner and trim code of the
/// largest supply current within the idd row. `sura net` measures them and
/// `sura tile` holds every DC path of the layout to them.
#[derive(Debug, Clone, PartialEq, Deserialize, serde::Serialize)]
#[serde(deny_unknown_fields)]
pub struct Currents {
    pub run: String, // what gave them
    pub corner: String,
    pub code: u32,
    pub supply_ma: f64,
    pub supply_limit_ma: f64,
    pub schematic: String, // digest of the cells they were measured on
    pub lna_core: std::collections::BTreeMap<String, Vec<f64>>,
    pub lna_bias: std::collections::BTreeMap<String, Vec<f64>>,
}

impl Currents {
    pub fn validate(&self) -> Result<()> {
        if self.code > CODE_MAX {
            bail!("currents.code = {}: a 4-bit code is 0 to {CODE_MAX}", self.code);
        }
        for (k, v) in [("supply_ma", self.supply_ma), ("supply_limit_ma", self.supply_limit_ma)] {
            if !(v.is_finite() && v > 0.0) {
                bail!("currents.{k} = {v}: must be a number above 0");
            }
        }
        if self.supply_ma > self.supply_limit_ma {
            bail!("currents.supply_ma = {} is over currents.supply_limit_ma = {}", self.supply_ma, self.supply_limit_ma);
        }
        for (cell, table) in [("lna_core", &self.lna_core), ("lna_bias", &self.lna_bias)] {
            if table.is_empty() {
                bail!("[currents.{cell}] is empty");
            }
            for (inst, values) in table {
                if values.is_empty() || values.iter().any(|v| !v.is_finite()) {
                    bail!("currents.{cell}.{inst} = {values:?}: a finite current for every terminal");
                }
            }
        }
        Ok(())
    }
}

// ASSUMPTIONS

/// Off-chip models of the benches, the specification's stated assumptions. Set by hand.
#[derive(Debug, Clone, PartialEq, Deserialize, serde::Serialize)]
#[serde(deny_unknown_fields)]
pub struct Assumptions {
    pub lb_q: f64, // of the off-chip base inductor: series R = 2 pi f L / Q at lb_q_freq_hz
    pub lb_q_freq_hz: f64,
    pub wire_nh_per_mm: f64,
    pub wire_ohm_per_mm: f64,
    pub pad_ff: f64,
    pub wire_pitch_um: f64, // wires on one pad, the emitter's too
    pub wire_mm: f64,       // every wire but the emitter's, which [size] gives
    pub vdd_wires: u32,
    pub vss_wires: u32,
    pub gnd_dec_wires: u32,
    pub dc_block_pf: f64, // net.cin_pf where `sura net` derives it
    pub z0_ohm: f64,      // source and load
}

impl Assumptions {
    pub fn validate(&self) -> Result<()> {
        for (k, v) in [
            ("lb_q", self.lb_q),
            ("lb_q_freq_hz", self.lb_q_freq_hz),
            ("wire_nh_per_mm", self.wire_nh_per_mm),
            ("wire_ohm_per_mm", self.wire_ohm_per_mm),
            ("pad_ff", self.pad_ff),
            ("wire_pitch_um", self.wire_pitch_um),
            ("wire_mm", self.wire_mm),
            ("dc_block_pf", self.dc_block_pf),
            ("z0_ohm", self.z0_ohm),
        ] {
            if !(v.is_finite() && v > 0.0) {
                bail!("assumptions.{k} = {v}: must be a number above 0");
            }
        }
        for (k, v) in
            [("vdd_wires", self.vdd_wires), ("vss_wires", self.vss_wires), ("gnd_dec_wires", self.gnd_dec_wires)]
        {
            if !(1..=WIRES_MAX).contains(&v) {
                bail!("assumptions.{k} = {v}: 1 to {WIRES_MAX} wires");
            }
        }
        Ok(())
    }

    /// Inductance of `count` wires of wire_mm on one pad, nH, their mutual
    /// inductance included.
    pub fn wire_nh(&self, count: u32) -> Result<f64> {
        crate::bondwire::effective_inductance_nh(count as usize, self.wire_mm, self.wire_pitch_um, self.wire_nh_per_mm)
    }
}

// CIRCUIT VALUES

/// Values of the LNA core's circuit, the record's [net] (src/net/derive.rs derives them).
#[derive(Debug, Clone, PartialEq, Deserialize, serde::Serialize)]
#[serde(deny_unknown_fields)]
pub struct Circuit {
    pub rl_ohm: f64,
    pub rb_ohm: f64,
    pub rb2_ohm: f64, // Q2's series base resistor before the vcas decoupling, 0 for none
    pub iref_ua: f64,
    pub ilsb_ua: f64,
    pub code_nominal: u32,
    pub vb_v: f64,
    pub vbe_v: f64,
    pub beta: f64,
    pub rfix_ohm: f64,
    pub rleg_ohm: f64,
    pub vcas_v: f64,
    pub rcas_top_ohm: f64,
    pub rcas_bot_ohm: f64,
    pub cin_pf: f64,
    pub cout_pf: f64,
    pub cdec_vdd_pf: f64,
    pub rdec_vdd_ohm: f64,
    pub cdec_vcas_pf: f64,
    pub rdec_vcas_ohm: f64,
    pub cdec_vb_pf: f64,
    pub rdec_vb_ohm: f64,
    pub cbe_pf: f64, // base-emitter MIM on Q1, 0 for none
    pub lb_nh: f64,  // off-chip base inductor

    // Shunt feedback, 0 for none
    pub rfb_ohm: f64,
    pub cfb_pf: f64,

    pub rout_ohm: f64, // rf_out to vss on chip, 0 for none

    // Series R and C from rf_out to vss, 0 for none. It loads the output far
    // above the band, where the bond wire and pad leave it reactive.
    pub rsnub_ohm: f64,
    pub csnub_pf: f64,

    pub ref_nx: u32, // reference unit: mirror ratio m Nx / ref_nx, as many Rb in its base

    // Emitter bond wires as built
    pub le_wires: u32,
    pub le_length_mm: f64,
    pub le_pitch_um: f64,

    // [size] derived for
    pub from_nx: u32,
    pub from_m: u32,
    pub from_ic_unit_ma: f64,
}

impl Circuit {
    /// Fails when [size] has moved since [net] was derived: RL, Rb, I_ref and
    /// the mirror chain follow m, Nx and the unit current.
    pub fn check_size(&self, size: &Size) -> Result<()> {
        let ic = size.ic_unit_ma.unwrap_or(f64::NAN);
        let same_ic = (ic - self.from_ic_unit_ma).abs() <= 1e-9 * self.from_ic_unit_ma.abs();
        if self.from_nx == size.nx && self.from_m == size.m && same_ic {
            return Ok(());
        }
        let now = match size.ic_unit_ma {
            Some(ic) => format!("nx = {}, m = {}, ic_unit_ma = {ic}", size.nx, size.m),
            None => format!("nx = {}, m = {} and no ic_unit_ma", size.nx, size.m),
        };
        bail!(
            "[net] was derived for [size] nx = {}, m = {}, ic_unit_ma = {}, but [size] now holds {now}. \
             Delete [net] so that `sura net` derives it for this size, or set from_nx, from_m and \
             from_ic_unit_ma to [size]'s values to keep [net] as it is",
            self.from_nx,
            self.from_m,
            self.from_ic_unit_ma
        )
    }

    pub fn validate(&self) -> Result<()> {
        let pos = [
            ("rl_ohm", self.rl_ohm),
            ("rb_ohm", self.rb_ohm),
            ("iref_ua", self.iref_ua),
            ("ilsb_ua", self.ilsb_ua),
            ("vb_v", self.vb_v),
            ("vbe_v", self.vbe_v),
            ("beta", self.beta),
            ("rfix_ohm", self.rfix_ohm),
            ("rleg_ohm", self.rleg_ohm),
            ("vcas_v", self.vcas_v),
            ("rcas_top_ohm", self.rcas_top_ohm),
            ("rcas_bot_ohm", self.rcas_bot_ohm),
            ("cin_pf", self.cin_pf),
            ("cout_pf", self.cout_pf),
            ("cdec_vdd_pf", self.cdec_vdd_pf),
            ("rdec_vdd_ohm", self.rdec_vdd_ohm),
            ("cdec_vcas_pf", self.cdec_vcas_pf),
            ("rdec_vcas_ohm", self.rdec_vcas_ohm),
            ("cdec_vb_pf", self.cdec_vb_pf),
            ("rdec_vb_ohm", self.rdec_vb_ohm),
            ("lb_nh", self.lb_nh),
        ];
        for (k, v) in pos {
            if !(v.is_finite() && v > 0.0) {
                bail!("net.{k} = {v}: must be a number above 0");
            }
        }
        for (k, v) in
            [("cbe_pf", self.cbe_pf), ("rb2_ohm", self.rb2_ohm), ("rfb_ohm", self.rfb_ohm), ("cfb_pf", self.cfb_pf), ("rout_ohm", self.rout_ohm)]
        {
            if !(v.is_finite() && v >= 0.0) {
                bail!("net.{k} = {v}: 0 (none) or a value above 0");
            }
        }
        if !(self.rsnub_ohm >= 0.0 && self.csnub_pf >= 0.0) || (self.rsnub_ohm > 0.0) != (self.csnub_pf > 0.0) {
            bail!(
                "net.rsnub_ohm = {} and net.csnub_pf = {}: the snubber needs both or neither",
                self.rsnub_ohm,
                self.csnub_pf
            );
        }
        if (self.rfb_ohm > 0.0) != (self.cfb_pf > 0.0) {
            bail!(
                "net.rfb_ohm = {} and net.cfb_pf = {}: the feedback needs both or neither",
                self.rfb_ohm,
                self.cfb_pf
            );
        }
        if !(1..=NX_MAX).contains(&self.ref_nx) {
            bail!("net.ref_nx = {}: npn13G2 has 1 to {NX_MAX} emitter stripes", self.ref_nx);
        }
        if !(1..=WIRES_MAX).contains(&self.le_wires) || !(self.le_length_mm > 0.0 && self.le_pitch_um > 0.0) {
            bail!(
                "net.le_wires = {}, le_length_mm = {}, le_pitch_um = {}: 1 to {WIRES_MAX} wires of positive length and pitch",
                self.le_wires,
                self.le_length_mm,
                self.le_pitch_um
            );
        }
        if self.code_nominal > CODE_MAX {
            bail!("net.code_nominal = {}: a 4-bit code is 0 to {CODE_MAX}", self.code_nominal);
        }
        Ok(())
    }

    /// vcas and vb against the least supply of the specification's corners.
    pub fn check_supply(&self, vdd_v: f64) -> Result<()> {
        if !(self.vcas_v < vdd_v && self.vb_v < vdd_v) {
            bail!(
                "net.vcas_v = {} V, net.vb_v = {} V: both must lie below the least supply of the corners, {vdd_v} V",
                self.vcas_v,
                self.vb_v
            );
        }
        Ok(())
    }
}

// SIZE AND LAYOUT

/// Unit size of the Q1 and Q2 arrays.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Size {
    pub nx: u32, // emitter stripes of one npn13G2 unit, the kit's emitter-length knob
    pub m: u32,  // units in parallel in one array

    // Found by `sura size`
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
    #[serde(default, rename = "m_db")]
    pub measure_db: Option<f64>,
    #[serde(default, rename = "m_cost_db")]
    pub measure_cost_db: Option<f64>,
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
    #[serde(default)]
    pub jc_set_ma_um2: Option<f64>, // `sura size --jc`
}

impl Size {
    /// Bounds of the figures `sura size` wrote, where present. The unit
    /// current and the densities are capped by the npn13G2's ICMAX, and
    /// m_db and m_cost_db take either sign.
    pub fn validate(&self) -> Result<()> {
        let ic_max = self.nx as f64 * IC_MAX_STRIPE_MA;
        let ic_why = format!("mA, Nx stripes at the npn13G2's ICMAX of {IC_MAX_STRIPE_MA} mA a stripe");
        let capped = [
            ("ic_unit_ma", self.ic_unit_ma, ic_max, ic_why.as_str()),
            ("jc_ma_um2", self.jc_ma_um2, JC_MAX_MA_UM2, "mA/um^2, the npn13G2's ICMAX over one stripe's emitter"),
            (
                "jc_set_ma_um2",
                self.jc_set_ma_um2,
                JC_MAX_MA_UM2,
                "mA/um^2, the npn13G2's ICMAX over one stripe's emitter",
            ),
        ];
        for (k, v, max, why) in capped {
            if let Some(v) = v {
                if !(v.is_finite() && v > 0.0 && v <= max) {
                    bail!("size.{k} = {v}: must lie above 0 and at most {max:.4} {why}");
                }
            }
        }
        let positive = [
            ("rsopt_ohm", self.rsopt_ohm),
            ("ropt_ohm", self.ropt_ohm),
            ("fmin_db", self.fmin_db),
            ("le_nh", self.le_nh),
            ("le_length_mm", self.le_length_mm),
            ("le_pitch_um", self.le_pitch_um),
            ("lb_nh", self.lb_nh),
            ("tol_fmin_db", self.tol_fmin_db),
            ("tol_ropt", self.tol_ropt),
        ];
        for (k, v) in positive {
            if let Some(v) = v {
                if !(v.is_finite() && v > 0.0) {
                    bail!("size.{k} = {v}: must be a number above 0");
                }
            }
        }
        for (k, v) in [("m_db", self.measure_db), ("m_cost_db", self.measure_cost_db)] {
            if let Some(v) = v {
                if !v.is_finite() {
                    bail!("size.{k} = {v}: must be a finite number");
                }
            }
        }
        if let Some(w) = self.le_wires {
            if !(1..=WIRES_MAX).contains(&w) {
                bail!("size.le_wires = {w}: 1 to {WIRES_MAX} wires");
            }
        }
        Ok(())
    }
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
    #[serde(default)]
    pub bias: Option<BiasLayout>, // [layout.bias], the floorplan of lna_bias
    #[serde(default)]
    pub core: Option<CoreLayout>, // [layout.core], the floorplan of lna_core
}

/// Floorplan of lna_bias: rows of devices, bottom row first, each placed
/// left to right by its instance name.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct BiasLayout {
    pub leg_bends: u32,   // rppd bends of each DAC unit leg
    pub leg_dummies: u32, // dummy legs, half at each end of the leg row
    pub gap_um: f64,      // bounding box to bounding box in a row
    pub ring_width_um: f64,
    pub row: Vec<BiasRow>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct BiasRow {
    pub name: String,
    pub devices: Vec<String>, // instance names, PREFIX* for a numbered series, or KIT_TAP:NET
    #[serde(default)]
    pub mirror: Mirror,
    #[serde(default)]
    pub gap_um: Option<f64>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Default, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Mirror {
    #[default]
    None, // as the PCell draws it
    All,       // every device mirrored in y
    Alternate, // every second device of the row mirrored in y, the first not
}

/// The floorplan of lna_core: groups placed one against another, and the
/// wires between terminals, each on its own metal.
#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CoreLayout {
    pub gap_um: f64,    // between a group and the one it is placed against
    pub margin_um: f64, // outline beyond every device and wire
    pub place: Vec<CorePlace>,
    #[serde(default)]
    pub wire: Vec<CoreWire>,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CorePlace {
    pub devices: Vec<String>, // instance names or PREFIX*, left to right (bottom up in a column)
    #[serde(default)]
    pub orient: Orient,
    #[serde(default)]
    pub column: bool,
    pub above: Option<String>,
    pub below: Option<String>,
    pub left_of: Option<String>,
    pub right_of: Option<String>,
    pub align: Option<Align>,
    pub gap_um: Option<f64>,
    pub shift_um: Option<[f64; 2]>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Default, Deserialize)]
pub enum Orient {
    #[default]
    R0,
    R90, // turned a quarter anticlockwise
    R180,
    R270,
    MX,    // mirrored in y
    MY,    // mirrored in x
    MXR90, // mirrored in y, then turned a quarter
    MYR90,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Align {
    Left,
    Right,
    Bottom,
    Top,
    Centre,
}

#[derive(Debug, Clone, PartialEq, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CoreWire {
    pub net: String,
    pub from: String, // INSTANCE.TERMINAL (PREFIX*.TERMINAL for each part), or wire:NAME
    pub to: String,   // INSTANCE.TERMINAL, wire:NAME or edge:SIDE
    pub layer: String,
    pub layer2: Option<String>, // the second leg of an L
    pub width_um: Option<f64>,
    pub offset_um: Option<f64>, // of a straight wire's band, from the middle of where its ends face
    pub run_um: Option<f64>,    // first leg of an L to the edge, signed along its axis
    #[serde(default)]
    pub full: bool, // across the whole of each end it reaches, not to its centre
    pub bend: Option<Bend>,
    pub name: Option<String>,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Bend {
    Xy, // along x from `from`, then along y
    Yx,
}

impl CoreLayout {
    pub fn validate(&self) -> Result<()> {
        let lengths = [("layout.core.gap_um", self.gap_um), ("layout.core.margin_um", self.margin_um)];
        for (key, v) in lengths {
            if !(v.is_finite() && (0.0..=100.0).contains(&v)) {
                bail!("{key} = {v}: 0 to 100 um");
            }
        }
        if self.place.is_empty() {
            bail!("layout.core places nothing");
        }
        for (i, p) in self.place.iter().enumerate() {
            let what = format!("layout.core.place {}", i + 1);
            if p.devices.is_empty() {
                bail!("{what} places no device");
            }
            let relations = [&p.above, &p.below, &p.left_of, &p.right_of].iter().filter(|r| r.is_some()).count();
            match (i, relations) {
                (0, 0) | (1.., 1) => {}
                (0, _) => bail!("{what} ({}) is the first and is placed against nothing", p.devices.join(", ")),
                _ => bail!(
                    "{what} ({}) needs exactly one of above, below, left_of and right_of, not {relations}",
                    p.devices.join(", ")
                ),
            }
            if let Some(g) = p.gap_um {
                if !(g.is_finite() && (0.0..=200.0).contains(&g)) {
                    bail!("{what} gap_um = {g}: 0 to 200 um");
                }
            }
            if let Some(s) = p.shift_um {
                if s.iter().any(|v| !(v.is_finite() && v.abs() <= 1000.0)) {
                    bail!("{what} shift_um = {s:?}: within 1000 um");
                }
            }
        }
        for (i, w) in self.wire.iter().enumerate() {
            let what = format!("layout.core.wire {} ({})", i + 1, w.net);
            if let Some(v) = w.width_um {
                if !(v.is_finite() && (0.2..=100.0).contains(&v)) {
                    bail!("{what} width_um = {v}: 0.2 to 100 um");
                }
            }
            for (key, v) in [("offset_um", w.offset_um), ("run_um", w.run_um)] {
                if let Some(v) = v {
                    if !(v.is_finite() && v.abs() <= 500.0) {
                        bail!("{what} {key} = {v}: within 500 um");
                    }
                }
            }
            if let Some(n) = &w.name {
                if self.wire[..i].iter().any(|o| o.name.as_ref() == Some(n)) {
                    bail!("{what}: two wires are named {n}");
                }
            }
        }
        Ok(())
    }
}

impl BiasLayout {
    pub fn validate(&self) -> Result<()> {
        if self.leg_bends > 9 || self.leg_bends % 2 == 0 {
            // An odd count brings both heads of a leg to one side.
            bail!("layout.bias.leg_bends = {}: an odd count from 1 to 9", self.leg_bends);
        }
        if self.leg_dummies % 2 != 0 || self.leg_dummies > 8 {
            bail!("layout.bias.leg_dummies = {}: an even count from 0 to 8, half at each end", self.leg_dummies);
        }
        let gaps = std::iter::once(("layout.bias.gap_um".to_string(), self.gap_um))
            .chain(self.row.iter().filter_map(|r| r.gap_um.map(|g| (format!("layout.bias.row {} gap_um", r.name), g))));
        for (key, g) in gaps {
            if !(g.is_finite() && (0.2..=50.0).contains(&g)) {
                bail!("{key} = {g}: 0.2 to 50 um");
            }
        }
        let w = self.ring_width_um;
        if !(w.is_finite() && (0.5..=5.0).contains(&w)) {
            bail!("layout.bias.ring_width_um = {w}: 0.5 to 5 um");
        }
        if self.row.is_empty() {
            bail!("layout.bias has no row");
        }
        for (i, r) in self.row.iter().enumerate() {
            if r.devices.is_empty() {
                bail!("layout.bias.row {} places no device", r.name);
            }
            if self.row[..i].iter().any(|o| o.name == r.name) {
                bail!("layout.bias has two rows named {}", r.name);
            }
        }
        Ok(())
    }
}

// READING

impl Design {
    pub fn load(path: &Path) -> Result<Design> {
        let text = std::fs::read_to_string(path)
            .with_context(|| format!("cannot read the design record {}", path.display()))?;
        Design::parse(&text).with_context(|| format!("in {}", path.display()))
    }

    /// [layout.bias], which `net` and `tile` need for lna_bias.
    pub fn bias_layout(&self) -> Result<&BiasLayout> {
        self.layout.bias.as_ref().ok_or_else(|| anyhow!("the record has no [layout.bias]: the floorplan of lna_bias"))
    }

    /// [layout.core], which `tile` needs for lna_core.
    pub fn core_layout(&self) -> Result<&CoreLayout> {
        self.layout.core.as_ref().ok_or_else(|| anyhow!("the record has no [layout.core]: the floorplan of lna_core"))
    }

    /// [assumptions], which the sizing and every bench need.
    pub fn assumptions(&self) -> Result<&Assumptions> {
        self.assumptions
            .as_ref()
            .ok_or_else(|| anyhow!("the record has no [assumptions]: the bond wire, pad, DC block and source models"))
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

        // Size
        let size = &self.size;
        if !(1..=NX_MAX).contains(&size.nx) {
            bail!("size.nx = {}: npn13G2 has 1 to {NX_MAX} emitter stripes", size.nx);
        }
        if size.m == 0 {
            bail!("size.m = 0: an array needs at least one unit");
        }
        if size.m > 1024 {
            bail!("size.m = {}: more than 1024 units is no LNA array", size.m);
        }
        size.validate()?;

        // Optional sections
        if let Some(n) = &self.net {
            n.validate()?;
        }
        if let Some(a) = &self.assumptions {
            a.validate()?;
        }

        // Layout
        let layout = &self.layout;
        if layout.rows == 0 {
            bail!("layout.rows = 0: an array needs at least one row");
        }
        if layout.rows > size.m {
            bail!("layout.rows = {} is more than size.m = {}: a row would hold no unit", layout.rows, size.m);
        }
        if !(1..=4).contains(&layout.dummies_per_row_end) {
            bail!("layout.dummies_per_row_end = {}: 1 to 4", layout.dummies_per_row_end);
        }
        if !(layout.pitch_x_um.is_finite() && layout.pitch_x_um > 0.0) {
            bail!("layout.pitch_x_um = {}: must be a positive length", layout.pitch_x_um);
        }
        if !(layout.pitch_y_um.is_finite() && layout.pitch_y_um > 0.0) {
            bail!("layout.pitch_y_um = {}: must be a positive length", layout.pitch_y_um);
        }
        let w = layout.guard_ring_width_um;
        if !(w.is_finite() && (0.5..=5.0).contains(&w)) {
            bail!("layout.guard_ring_width_um = {w}: 0.5 to 5 um (a contact row needs 0.3 um, and the ring is a tie, not a plate)");
        }
        if let Some(b) = &layout.bias {
            b.validate()?;
        }
        if let Some(c) = &layout.core {
            c.validate()?;
        }
        if let Some(c) = &self.currents {
            c.validate()?;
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

    const BIAS: &str = r#"
[layout.bias]
leg_bends = 3
leg_dummies = 2
gap_um = 0.6
ring_width_um = 1.0
[[layout.bias.row]]
name = "chain"
devices = ["XRFIX", "XRBR*"]
mirror = "alternate"
"#;

    #[test]
    fn a_floorplan_parses_and_a_garbled_one_fails() {
        let d = Design::parse(&format!("{GOOD}{BIAS}")).unwrap();
        let b = d.bias_layout().unwrap();
        assert_eq!((b.row.len(), b.row[0].mirror), (1, Mirror::Alternate));
        assert!(Design::parse(GOOD).unwrap().bias_layout().is_err());
        for (bad, says) in [
            (BIAS.replace("[\"XRFIX\", \"XRBR*\"]", "\"XRFIX\""), "devices"),
            (BIAS.replace("\"alternate\"", "\"sideways\""), "sideways"),
            (BIAS.replace("leg_bends = 3", "leg_bends = 2"), "leg_bends = 2"),
            (BIAS.replace("leg_dummies = 2", "leg_dummies = 3"), "leg_dummies = 3"),
            (BIAS.replace("gap_um = 0.6", "gap_um = 0.1"), "gap_um = 0.1"),
            (BIAS.replace("ring_width_um = 1.0", "ring_width_um = 9.0"), "ring_width_um = 9"),
            (BIAS.replace("[\"XRFIX\", \"XRBR*\"]", "[]"), "places no device"),
            (format!("{BIAS}[[layout.bias.row]]\nname = \"chain\"\ndevices = [\"XM\"]\n"), "two rows named chain"),
            (BIAS.replace("name = \"chain\"\n", ""), "name"),
            (BIAS.replace("gap_um = 0.6\n", "gap = 0.6\n"), "gap"),
        ] {
            let e = err_of(&format!("{GOOD}{bad}"));
            assert!(e.contains(says), "{says}: {e}");
        }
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
    fn a_net_for_another_size_fails_and_its_own_passes() {
        let d = Design::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/lna.toml"))).unwrap();
        let n = d.net.clone().unwrap();
        n.check_size(&d.size).unwrap();
        let mut size = d.size.clone();
        size.m += 1;
        assert!(format!("{:#}", n.check_size(&size).unwrap_err()).contains(&format!("m = {}", size.m)));
        let mut size = d.size.clone();
        size.nx -= 1;
        assert!(n.check_size(&size).is_err());
        let mut size = d.size.clone();
        size.ic_unit_ma = size.ic_unit_ma.map(|i| i * (1.0 + 1e-6));
        assert!(n.check_size(&size).is_err(), "a unit current 1 ppm off passed");
        size.ic_unit_ma = None;
        assert!(format!("{:#}", n.check_size(&size).unwrap_err()).contains("no ic_unit_ma"));
    }

    /// GOOD with [size] holding what `sura size` writes, as the committed record does.
    fn sized() -> String {
        GOOD.replace(
            "m = 16\n",
            "m = 16\njc_ma_um2 = 1.123365\nic_unit_ma = 0.70772\nrsopt_ohm = 50.0\nropt_ohm = 133.737\nropt_reached = false\n\
             fmin_db = 0.236\nm_db = -3.5\nm_cost_db = 0.01\nle_nh = 0.1038\nle_wires = 4\nle_length_mm = 0.28\nle_pitch_um = 100.0\n\
             lb_nh = 36.782\ntol_fmin_db = 0.05\ntol_ropt = 0.1\njc_set_ma_um2 = 1.123\n",
        )
    }

    /// A value just past each bound of [size] fails naming its key, and the
    /// bounds themselves pass. A negative or NaN unit current would otherwise
    /// reach ngspice in `sura net`.
    #[test]
    fn a_size_figure_just_past_its_bound_fails() {
        Design::parse(&sized()).unwrap();
        let jc_max = JC_MAX_MA_UM2;

        // Bounds, with Nx = 10 stripes of 3.5 mA: a unit carries at most 35 mA.
        let edges = [
            ("ic_unit_ma = 0.70772", "ic_unit_ma = 35".to_string()),
            ("jc_ma_um2 = 1.123365", format!("jc_ma_um2 = {jc_max}")),
            ("jc_set_ma_um2 = 1.123", format!("jc_set_ma_um2 = {jc_max}")),
            ("le_wires = 4", "le_wires = 1".to_string()),
            ("le_wires = 4", "le_wires = 8".to_string()),
            ("m_db = -3.5", "m_db = 3.5".to_string()),
            ("m_cost_db = 0.01", "m_cost_db = -0.01".to_string()),
        ];
        for (from, to) in edges {
            Design::parse(&sized().replace(from, &to)).unwrap_or_else(|e| panic!("{to}: {e:#}"));
        }

        // Just past them
        let past = [
            ("ic_unit_ma = 0.70772", "ic_unit_ma = -0.70772"),
            ("ic_unit_ma = 0.70772", "ic_unit_ma = 0"),
            ("ic_unit_ma = 0.70772", "ic_unit_ma = nan"),
            ("ic_unit_ma = 0.70772", "ic_unit_ma = 1e6"),
            ("ic_unit_ma = 0.70772", "ic_unit_ma = 35.0001"),
            ("jc_ma_um2 = 1.123365", "jc_ma_um2 = -1e-9"),
            ("jc_ma_um2 = 1.123365", "jc_ma_um2 = 55.6"),
            ("jc_set_ma_um2 = 1.123", "jc_set_ma_um2 = 0"),
            ("jc_set_ma_um2 = 1.123", "jc_set_ma_um2 = inf"),
            ("rsopt_ohm = 50.0", "rsopt_ohm = 0"),
            ("ropt_ohm = 133.737", "ropt_ohm = -133.737"),
            ("fmin_db = 0.236", "fmin_db = 0"),
            ("m_db = -3.5", "m_db = nan"),
            ("m_cost_db = 0.01", "m_cost_db = -inf"),
            ("le_nh = 0.1038", "le_nh = 0"),
            ("le_wires = 4", "le_wires = 0"),
            ("le_wires = 4", "le_wires = 9"),
            ("le_length_mm = 0.28", "le_length_mm = -0.28"),
            ("le_pitch_um = 100.0", "le_pitch_um = 0"),
            ("lb_nh = 36.782", "lb_nh = nan"),
            ("lb_nh = 36.782", "lb_nh = -1e-9"),
            ("tol_fmin_db = 0.05", "tol_fmin_db = 0"),
            ("tol_ropt = 0.1", "tol_ropt = -0.1"),
        ];
        for (from, to) in past {
            let text = sized().replace(from, to);
            assert_ne!(text, sized(), "{from} is not in the record");
            let key = to.split(" = ").next().unwrap();
            let e = err_of(&text);
            assert!(e.contains(&format!("size.{key} = ")), "{to}: {e}");
        }
    }

    /// The DC block and the wire pitch of [assumptions]: missing, at 0, below
    /// it or NaN fails naming the key; just above 0 passes.
    #[test]
    fn a_missing_or_garbled_assumption_fails() {
        let record = std::fs::read_to_string(concat!(env!("CARGO_MANIFEST_DIR"), "/lna.toml")).unwrap();
        for key in ["dc_block_pf", "wire_pitch_um"] {
            let line =
                record.lines().find(|l| l.starts_with(&format!("{key} = "))).unwrap_or_else(|| panic!("no {key}"));
            let e = err_of(&record.replace(&format!("{line}\n"), ""));
            assert!(e.contains("missing field") && e.contains(key), "{e}");
            for bad in ["0.0", "-100.0", "nan"] {
                let e = err_of(&record.replace(line, &format!("{key} = {bad}")));
                assert!(e.contains(&format!("assumptions.{key} = ")), "{key} = {bad}: {e}");
            }
            let e = err_of(&record.replace(line, &format!("{key} = \"ten\"")));
            assert!(e.contains("invalid type") && e.contains(key), "{e}");
            Design::parse(&record.replace(line, &format!("{key} = 1e-9"))).unwrap();
        }
    }

    #[test]
    fn guard_ring_just_too_narrow_fails() {
        let e = err_of(&GOOD.replace("guard_ring_width_um = 1.0", "guard_ring_width_um = 0.49"));
        assert!(e.contains("guard_ring_width_um = 0.49"), "{e}");
    }
}
