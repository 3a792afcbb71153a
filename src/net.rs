//! `sura net`: SURA's own netlister and the LNA core it writes.
//!
//! A small data model (subcircuit, instance, net, parameter) written out as
//! SPICE. From lna.toml it writes:
//! - cells/lna_core.spice, the signed-off schematic (kit devices only);
//! - cells/npn_array.spice, the array as LVS sees it (units and dummies);
//! - benches/dc.sp and benches/dac.sp, the dc and dac benches;
//! - build/net/lna_tb.spice, a whole deck at typ for a reader or `check`.
//!
//! The circuit (the plan, section 1; review F3 and F9; second review case 1):
//! - Q1 (npn_array, m units) common-emitter from rf_in through Cin, emitters on
//!   emit, with an optional base-emitter MIM; Q2 (npn_array) common-base on
//!   vcas; RL (rsil) from vdd; Cout to rf_out; optional shunt feedback (rppd and
//!   MIM from Q2's collector to Q1's base) and rf_out termination.
//! - Bias: a reference unit Qref of ref_nx stripes, its collector on the bias
//!   node vb, its base fed from vb through k = m Nx / ref_nx of the same rppd
//!   as Q1's Rb in series. The base-current drops then match, so Q1 carries
//!   k x I_C(Qref). No follower: at 1.8 V a follower or beta helper puts
//!   Qref's collector at two VBE, 1.6 to 1.8 V, over the 1.5 V VCE limit and
//!   out of the DAC's headroom. The base currents of Q1 and Qref come out of
//!   the reference current, about (m + ref_nx / Nx) / (beta ref_nx / Nx) of
//!   it, which the trim absorbs.
//! - Reference current into vb: Rfix from vdd, and a 4-bit DAC of unit legs
//!   1:2:4:8, each unit an sg13_hv_pmos switch from vdd and an rppd. The
//!   switches see vdd and t0..t3 is 1.8 V logic, so every MOS is thick-oxide
//!   (second review case 1), each gate driven by an sg13_hv inverter so that
//!   a bit of 1 turns its leg on.
//! - vcas from an rppd divider. Decoupling of vdd, vcas and vb: a MIM with a
//!   series rsil that damps it against the bond wires, returned on gnd_dec
//!   (review F9). The mirror, divider, DAC and substrate return on vss, the
//!   quiet ground (not named gnd: ngspice takes a node named gnd for ground).

use crate::design::{Design, Net};
use crate::files;
use crate::kit::Kit;
use crate::spice;
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};

/// Ports of lna_core, in this order.
/// The ground is vss, not gnd: ngspice takes any node named gnd, a subcircuit
/// port too, for ground, and a bench could then not put the pin's bond wire in.
pub const PORTS: [&str; 10] = ["rf_in", "rf_out", "emit", "vdd", "vss", "gnd_dec", "t0", "t1", "t2", "t3"];

pub const VDD_V: f64 = 1.8;

// ---------------------------------------------------------------- data model

#[derive(Debug, Clone, PartialEq)]
pub struct Inst {
    pub name: String,
    pub nets: Vec<String>,
    pub cell: String,
    pub params: Vec<(String, String)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub insts: Vec<Inst>,
    /// Comment lines above the subcircuit.
    pub note: Vec<String>,
}

impl Subckt {
    pub fn new(name: &str, ports: &[&str]) -> Subckt {
        Subckt { name: name.into(), ports: ports.iter().map(|p| p.to_string()).collect(), insts: vec![], note: vec![] }
    }

    pub fn add(&mut self, name: &str, nets: &[&str], cell: &str, params: &[(&str, String)]) {
        self.insts.push(Inst {
            name: name.into(),
            nets: nets.iter().map(|n| n.to_string()).collect(),
            cell: cell.into(),
            params: params.iter().map(|(k, v)| (k.to_string(), v.clone())).collect(),
        });
    }

    /// Pins on each net.
    pub fn net_pins(&self) -> BTreeMap<String, usize> {
        let mut m = BTreeMap::new();
        for i in &self.insts {
            for n in &i.nets {
                *m.entry(n.clone()).or_insert(0) += 1;
            }
        }
        m
    }

    /// Every port is on some pin; every inner net is on two or more; names are
    /// unique.
    pub fn check(&self) -> Result<()> {
        let pins = self.net_pins();
        for p in &self.ports {
            if !pins.contains_key(p) {
                bail!("{}: port {p} is connected to nothing", self.name);
            }
        }
        for (n, k) in &pins {
            if *k < 2 && !self.ports.contains(n) {
                bail!("{}: net {n} has one pin only", self.name);
            }
        }
        let mut names: Vec<&str> = self.insts.iter().map(|i| i.name.as_str()).collect();
        names.sort();
        if let Some(w) = names.windows(2).find(|w| w[0] == w[1]) {
            bail!("{}: two instances named {}", self.name, w[0]);
        }
        Ok(())
    }

    pub fn spice(&self) -> String {
        let mut s = String::new();
        for n in &self.note {
            let _ = writeln!(s, "* {n}");
        }
        let _ = writeln!(s, ".subckt {} {}", self.name, self.ports.join(" "));
        for i in &self.insts {
            let mut line = format!("{} {} {}", i.name, i.nets.join(" "), i.cell);
            for (k, v) in &i.params {
                let _ = write!(line, " {k}={v}");
            }
            let _ = writeln!(s, "{line}");
        }
        let _ = writeln!(s, ".ends {}", self.name);
        s
    }
}

// ---------------------------------------------------------------- kit devices

fn um(v: f64) -> String {
    // To the 5 nm grid.
    format!("{:.3}u", (v * 200.0).round() / 200.0)
}

/// rppd of a resistance: R = k rsh l / (w + 6 nm) + 2 rz / w, with rsh
/// 260 ohm/sq and rz 35 ohm um from the kit's card, and k = 0.988 read off
/// ngspice at typ (5218 ohm for 0.5 x 10 um, 50.92 kohm for 0.5 x 100 um).
pub fn rppd_geometry(ohm: f64) -> Result<(f64, f64)> {
    let w = if ohm >= 2000.0 { 0.5 } else { 2.0 };
    let head = 2.0 * 35e-6 / (w * 1e-6);
    let l = (ohm - head) * (w + 0.006) / (0.988 * 260.0);
    if !(l.is_finite() && l >= 0.5) {
        bail!("rppd of {ohm} ohm: length {l:.3} um is below 0.5 um");
    }
    Ok((w, l))
}

/// rsil of a resistance: R = k rsh l / (w - 40 nm) + 2 rz / w, rsh 7 ohm/sq,
/// rz 4.5 ohm um, k = 0.994 (7.886 ohm for 10 x 10 um at typ).
pub fn rsil_geometry(ohm: f64) -> Result<(f64, f64)> {
    let w = 10.0;
    let head = 2.0 * 4.5e-6 / (w * 1e-6);
    let l = (ohm - head) * (w - 0.04) / (0.994 * 7.0);
    if !(l.is_finite() && l >= 0.5) {
        bail!("rsil of {ohm} ohm: length {l:.3} um is below 0.5 um");
    }
    Ok((w, l))
}

/// cap_cmim side for a capacitance: 1.503 fF/um^2 read off ngspice at typ
/// (3.758 pF for 50 x 50 um).
pub fn cmim_side_um(pf: f64) -> Result<f64> {
    let side = (pf * 1e3 / 1.503).sqrt();
    if !(side.is_finite() && side >= 5.0) {
        bail!("cap_cmim of {pf} pF: side {side:.2} um is too small");
    }
    Ok(side)
}

fn rppd(s: &mut Subckt, name: &str, a: &str, b: &str, ohm: f64) -> Result<()> {
    let (w, l) = rppd_geometry(ohm)?;
    s.add(name, &[a, b, "vss"], "rppd", &[("w", um(w)), ("l", um(l))]);
    Ok(())
}

fn rsil(s: &mut Subckt, name: &str, a: &str, b: &str, ohm: f64) -> Result<()> {
    let (w, l) = rsil_geometry(ohm)?;
    s.add(name, &[a, b, "vss"], "rsil", &[("w", um(w)), ("l", um(l))]);
    Ok(())
}

fn cmim(s: &mut Subckt, name: &str, a: &str, b: &str, pf: f64) -> Result<()> {
    let side = cmim_side_um(pf)?;
    s.add(name, &[a, b], "cap_cmim", &[("w", um(side)), ("l", um(side))]);
    Ok(())
}

// ---------------------------------------------------------------- the cells

/// The array as LVS sees it: m units, and the dummies of the tiled layout
/// (one at each row end), every terminal of a dummy on vss.
pub fn npn_array(d: &Design) -> Subckt {
    let mut s = Subckt::new("npn_array", &["c", "b", "e", "vss"]);
    let dummies = 2 * d.layout.rows * d.layout.dummies_per_row_end;
    s.note = vec![
        format!(
            "npn_array: m = {} npn13G2 units of Nx = {} in parallel, and the {dummies} dummies of the tiled",
            d.size.m, d.size.nx
        ),
        format!(
            "layout ({} rows, {} dummy at each row end) as LVS sees them: every terminal of a dummy on vss.",
            d.layout.rows, d.layout.dummies_per_row_end
        ),
        "The substrate (bn) of every device is vss.".into(),
    ];
    let nx = d.size.nx.to_string();
    for i in 1..=d.size.m {
        s.add(&format!("XQ{i}"), &["c", "b", "e", "vss"], "npn13G2", &[("Nx", nx.clone())]);
    }
    for i in 1..=dummies {
        s.add(&format!("XD{i}"), &["vss", "vss", "vss", "vss"], "npn13G2", &[("Nx", nx.clone())]);
    }
    s
}

/// Test-only probes: 0 V sources in series with Q1's collector, Qref's
/// collector and the reference current's path into vb, so a deck can read
/// I_C(Q1), I_C(Qref) and I_ref. Never in the signed-off schematic.
#[derive(Debug, Clone, Copy, Default)]
pub struct Probes {
    pub on: bool,
}

pub fn lna_core(d: &Design, n: &Net, probes: Probes) -> Result<Subckt> {
    let m = d.size.m;
    let mut s = Subckt::new("lna_core", &PORTS);
    s.note = vec![
        "lna_core: inductively degenerated cascode LNA core, 1.4 GHz, IHP SG13G2.".into(),
        format!(
            "Q1, Q2: npn_array of m = {m} npn13G2 Nx = {}; RL {} ohm; Rb {} ohm; bias by a",
            d.size.nx, n.rl_ohm, n.rb_ohm
        ),
        format!(
            "reference unit of Nx = {} with m Nx / {} x Rb; I_ref {:.2} uA at code {}, LSB {:.3} uA.",
            n.ref_nx, n.ref_nx, n.iref_ua, n.code_nominal, n.ilsb_ua
        ),
    ];
    let (q1c, vb_feed) = if probes.on { ("q1c_p", "vb_p") } else { ("q1c", "vb") };
    // Signal path.
    cmim(&mut s, "XCin", "rf_in", "b1", n.cin_pf)?;
    s.add("XQ1", &[q1c, "b1", "emit", "vss"], "npn_array", &[]);
    if n.cbe_pf > 0.0 {
        // Lowers the input Q (thesis, the base-emitter capacitor).
        cmim(&mut s, "XCBE", "b1", "emit", n.cbe_pf)?;
    }
    if probes.on {
        s.add("VPQ1", &["q1c", "q1c_p"], "dc 0", &[]);
    }
    s.add("XQ2", &["outc", "vcas", "q1c", "vss"], "npn_array", &[]);
    rsil(&mut s, "XRL", "vdd", "outc", n.rl_ohm)?;
    cmim(&mut s, "XCout", "outc", "rf_out", n.cout_pf)?;
    if n.rfb_ohm > 0.0 {
        // Shunt feedback: lowers the input Q over the band and the gain below it.
        rppd(&mut s, "XRFB", "outc", "fb", n.rfb_ohm)?;
        cmim(&mut s, "XCFB", "fb", "b1", n.cfb_pf)?;
    }
    if n.rout_ohm > 0.0 {
        // Terminates rf_out where Cout no longer passes: |S22| and mu at low frequency.
        rppd(&mut s, "XROUT", "rf_out", "vss", n.rout_ohm)?;
    }
    if n.rsnub_ohm > 0.0 {
        rsil(&mut s, "XRSN", "rf_out", "snub", n.rsnub_ohm)?;
        cmim(&mut s, "XCSN", "snub", "vss", n.csnub_pf)?;
    }
    // Bias: Q1's base from vb through Rb; Qref's base through k = m Nx / ref_nx of them.
    rppd(&mut s, "XRB", "vb", "b1", n.rb_ohm)?;
    let qref_c = if probes.on { "qref_c" } else { "vb" };
    s.add("XQREF", &[qref_c, "bref", "vss", "vss"], "npn13G2", &[("Nx", n.ref_nx.to_string())]);
    if probes.on {
        s.add("VPQREF", &["vb", "qref_c"], "dc 0", &[]);
    }
    // Qref's base current is m Nx / ref_nx times less than Q1's: as many Rb in series.
    let stripes = m * d.size.nx;
    if stripes % n.ref_nx != 0 {
        bail!("m Nx = {stripes} is no multiple of net.ref_nx = {}: the mirror needs a whole count of Rb", n.ref_nx);
    }
    let chain = stripes / n.ref_nx;
    for k in 1..=chain {
        let a = if k == 1 { "vb".to_string() } else { format!("rbr{}", k - 1) };
        let b = if k == chain { "bref".to_string() } else { format!("rbr{k}") };
        rppd(&mut s, &format!("XRBR{k}"), &a, &b, n.rb_ohm)?;
    }
    // Reference current: Rfix and the DAC into vb (through the probe if any).
    if probes.on {
        s.add("VPREF", &["vb_p", "vb"], "dc 0", &[]);
    }
    rppd(&mut s, "XRFIX", "vdd", vb_feed, n.rfix_ohm)?;
    let (w_sw, l_sw) = (4.0, 0.5);
    for k in 0..4u32 {
        let t = format!("t{k}");
        let tb = format!("tb{k}");
        let leg = format!("leg{k}");
        // Inverter: a bit of 1 pulls tb low and turns the leg's switch on.
        s.add(
            &format!("XINVP{k}"),
            &[&tb, &t, "vdd", "vdd"],
            "sg13_hv_pmos",
            &[("w", um(2.0)), ("l", um(0.5)), ("ng", "1".into()), ("m", "1".into())],
        );
        s.add(
            &format!("XINVN{k}"),
            &[&tb, &t, "vss", "vss"],
            "sg13_hv_nmos",
            &[("w", um(1.0)), ("l", um(0.6)), ("ng", "1".into()), ("m", "1".into())],
        );
        let units = (1u32 << k).to_string();
        s.add(
            &format!("XSW{k}"),
            &[&leg, &tb, "vdd", "vdd"],
            "sg13_hv_pmos",
            &[("w", um(w_sw)), ("l", um(l_sw)), ("ng", "1".into()), ("m", units.clone())],
        );
        let (w, l) = rppd_geometry(n.rleg_ohm)?;
        s.add(&format!("XRLEG{k}"), &[&leg, vb_feed, "vss"], "rppd", &[("w", um(w)), ("l", um(l)), ("m", units)]);
    }
    // vcas divider.
    rppd(&mut s, "XRCT", "vdd", "vcas", n.rcas_top_ohm)?;
    rppd(&mut s, "XRCB", "vcas", "vss", n.rcas_bot_ohm)?;
    // Damped decoupling on gnd_dec.
    for (node, c, r) in [
        ("vdd", n.cdec_vdd_pf, n.rdec_vdd_ohm),
        ("vcas", n.cdec_vcas_pf, n.rdec_vcas_ohm),
        ("vb", n.cdec_vb_pf, n.rdec_vb_ohm),
    ] {
        let mid = format!("dec_{node}");
        rsil(&mut s, &format!("XRD_{}", node.to_uppercase()), node, &mid, r)?;
        cmim(&mut s, &format!("XCD_{}", node.to_uppercase()), &mid, "gnd_dec", c)?;
    }
    s.check()?;
    Ok(s)
}

// ---------------------------------------------------------------- derivation

/// What a one-unit operating point gives: VBE and beta at I_C.
#[derive(Debug, Clone, Copy)]
pub struct UnitOp {
    pub vbe_v: f64,
    pub beta: f64,
}

/// VBE and beta of one unit carrying `ic_ma`, diode-connected through a 0 V
/// ammeter in its base, at the typical corner of the specification.
pub fn unit_op(kit: &Kit, limits: &Path, nx: u32, ic_ma: f64, folder: &Path) -> Result<UnitOp> {
    let corners = spice::corners(limits)?;
    let typ =
        corners.iter().find(|c| c.name == "typ").ok_or_else(|| anyhow!("no corner typ in {}", limits.display()))?;
    // I into the collector is I_C + I_B; one fixed-point step brings I_C to
    // ic_ma well within a part in 1e4 at beta near 800.
    let mut i_total = ic_ma * 1e-3;
    let mut out = UnitOp { vbe_v: 0.0, beta: 0.0 };
    for step in 0..2 {
        let deck = format!(
            "* sura net: VBE and beta of one npn13G2 unit\n{}iref 0 c dc {i_total:.9e}\nvam c b dc 0\nX1 c b 0 0 npn13G2 Nx={nx}\n.control\nop\nlet vbe_v = v(c)\nlet ib_a = i(vam)\nprint vbe_v ib_a\n.endc\n.end\n",
            typ.lib_lines()
        );
        let v = spice::run(kit, &folder.join(format!("unit_op_{step}")), &deck, 1)?;
        let ib = v.get("ib_a")?;
        let ic = i_total - ib;
        if !(ib > 0.0 && ic > 0.0) {
            bail!("unit op: base current {ib:e} A, collector current {ic:e} A");
        }
        out = UnitOp { vbe_v: v.get("vbe_v")?, beta: ic / ib };
        i_total = ic_ma * 1e-3 * (1.0 + 1.0 / out.beta);
    }
    Ok(out)
}

/// Budgets and rules that `derive` turns into the [net] values. Each is a
/// stated first cut, held or moved by the benches.
pub const RL_DROP_V: f64 = 0.40; // RL's share of the 1.8 V headroom
pub const RB_NOISE_SHARE: f64 = 0.01; // Rb's noise adds about 50 ohm / Rb to F
pub const LSB_SHARE: f64 = 0.04; // DAC LSB as a share of I_ref
pub const CODE_NOMINAL: u32 = 8; // mid-scale of 0 to 15
pub const REF_NX: u32 = 2; // stripes of the reference unit: its current is m Nx / 2 times less than Q1's
pub const DIVIDER_UA: f64 = 100.0; // vcas divider current
pub const CIN_PF: f64 = crate::size::C_IN_PF;
pub const COUT_PF: f64 = 5.0;
pub const CDEC_VDD_PF: f64 = 10.0;
pub const CDEC_VCAS_PF: f64 = 10.0;
pub const CDEC_VB_PF: f64 = 5.0;
/// Bond wires of a supply and its return, together (the plan, section 1).
pub const L_SUPPLY_NH: f64 = 1.5;

/// What `derive` takes from [size] beyond nx and m, looked up before the
/// first simulation.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct FromSize {
    pub ic_unit_ma: f64,
    pub le_wires: u32,
    pub le_length_mm: f64,
    pub le_pitch_um: f64,
    pub lb_nh: f64,
}

/// Every [size] key `derive` needs, or an error that names the record at
/// `record` and the missing key.
pub fn from_size(d: &Design, record: &Path) -> Result<FromSize> {
    let z = &d.size;
    let need = |key: &str| anyhow!("{} [size] has no {key}: run `sura size` first", record.display());
    Ok(FromSize {
        ic_unit_ma: z.ic_unit_ma.ok_or_else(|| need("ic_unit_ma"))?,
        le_wires: z.le_wires.ok_or_else(|| need("le_wires"))?,
        le_length_mm: z.le_length_mm.ok_or_else(|| need("le_length_mm"))?,
        le_pitch_um: z.le_pitch_um.ok_or_else(|| need("le_pitch_um"))?,
        lb_nh: z.lb_nh.ok_or_else(|| need("lb_nh"))?,
    })
}

pub fn derive(d: &Design, f: &FromSize, op: UnitOp) -> Result<Net> {
    let z = &d.size;
    let ic_ma = f.ic_unit_ma;
    let m = z.m as f64;
    let rl_ohm = (RL_DROP_V / (m * ic_ma * 1e-3)).round();
    let rb_ohm = (50.0 / RB_NOISE_SHARE).round();
    let ib_a = ic_ma * 1e-3 / op.beta;
    // Qref: ref_nx stripes at the array's density, so it carries `share` of a
    // unit's current. vb: Qref's VBE and the drop of its base current over
    // k = m / share Rb in series, the same as Q1's m x I_B over one Rb.
    let ref_nx = REF_NX.min(z.nx) as f64;
    let share = ref_nx / z.nx as f64;
    let vb_v = op.vbe_v + ib_a * m * rb_ohm;
    // Into vb: Qref's collector and base current and Q1's base current.
    let iref_total_a = share * ic_ma * 1e-3 + (m + share) * ib_a;
    let ilsb_a = LSB_SHARE * iref_total_a;
    let rfix_ohm = ((VDD_V - vb_v) / (iref_total_a - CODE_NOMINAL as f64 * ilsb_a)).round();
    let rleg_ohm = ((VDD_V - vb_v) / ilsb_a).round();
    // vcas sets Q1's VCE to vcas - VBE and Q2's to (vdd - RL drop) - (vcas - VBE):
    // equal at vcas = (vdd - drop + 2 VBE) / 2.
    let vcas_v = ((VDD_V - RL_DROP_V + 2.0 * op.vbe_v) / 2.0 * 1000.0).round() / 1000.0;
    let rcas_top_ohm = ((VDD_V - vcas_v) / (DIVIDER_UA * 1e-6)).round();
    let rcas_bot_ohm = (vcas_v / (DIVIDER_UA * 1e-6)).round();
    // Damping: the series R of each decoupling MIM at sqrt(L/C) of the supply wires.
    let damp = |c_pf: f64| ((L_SUPPLY_NH * 1e-9 / (c_pf * 1e-12)).sqrt() * 10.0).round() / 10.0;
    let n = Net {
        rl_ohm,
        rb_ohm,
        iref_ua: (iref_total_a * 1e8).round() / 100.0,
        ilsb_ua: (ilsb_a * 1e9).round() / 1000.0,
        code_nominal: CODE_NOMINAL,
        vb_v: (vb_v * 1e4).round() / 1e4,
        vbe_v: (op.vbe_v * 1e4).round() / 1e4,
        beta: op.beta.round(),
        rfix_ohm,
        rleg_ohm,
        vcas_v,
        rcas_top_ohm,
        rcas_bot_ohm,
        cin_pf: CIN_PF,
        cout_pf: COUT_PF,
        cdec_vdd_pf: CDEC_VDD_PF,
        rdec_vdd_ohm: damp(CDEC_VDD_PF),
        cdec_vcas_pf: CDEC_VCAS_PF,
        rdec_vcas_ohm: damp(CDEC_VCAS_PF),
        cdec_vb_pf: CDEC_VB_PF,
        rdec_vb_ohm: damp(CDEC_VB_PF),
        cbe_pf: 0.0,
        rfb_ohm: 0.0,
        cfb_pf: 0.0,
        rout_ohm: 0.0,
        rsnub_ohm: 0.0,
        csnub_pf: 0.0,
        ref_nx: REF_NX.min(z.nx),
        le_wires: f.le_wires,
        le_length_mm: f.le_length_mm,
        le_pitch_um: f.le_pitch_um,
        lb_nh: f.lb_nh,
        from_nx: z.nx,
        from_m: z.m,
        from_ic_unit_ma: ic_ma,
    };
    n.validate()?;
    Ok(n)
}

/// The design record with [net] set to `n` and nothing else changed.
pub fn record_with_net(design: &Path, n: &Net) -> Result<String> {
    let text = std::fs::read_to_string(design).with_context(|| format!("cannot read {}", design.display()))?;
    let mut doc: toml_edit::DocumentMut =
        text.parse().with_context(|| format!("{} does not parse", design.display()))?;
    let net_doc: toml_edit::DocumentMut = toml::to_string(n)?.parse()?;
    let mut t = net_doc.as_table().clone();
    t.decor_mut().set_prefix(
        "\n# Written by `sura net` (src/net.rs) where lna.toml had no [net]: the values it\n# derived from [size] and one simulated unit. Edit a value and `sura net` keeps it.\n# from_nx, from_m and from_ic_unit_ma name the [size] it was derived for.\n",
    );
    doc["net"] = toml_edit::Item::Table(t);
    let out = doc.to_string();
    Design::parse(&out).context("the written record does not read back")?;
    Ok(out)
}

// ---------------------------------------------------------------- benches

/// The application circuit around Xdut, from [assumptions] and [size]: every
/// pad with its bond wire (series L and R) and its pad capacitance to the
/// chip's vss; the emitter wires coupled by their mutual inductance
/// (sura::bondwire); the off-chip LB with its series R; the trim bits from
/// board sources through their wires. With `ports`, .sp ports on the board
/// side of LB and of the rf_out wire; without, 50 ohm to ground there.
fn app_circuit(d: &Design, n: &Net, ports: bool) -> Result<String> {
    let a = d
        .assumptions
        .as_ref()
        .ok_or_else(|| anyhow!("lna.toml has no [assumptions]: the benches need the off-chip models"))?;
    let (wires, len, pitch) = (n.le_wires as usize, n.le_length_mm, n.le_pitch_um);
    let pad = format!("{}f", a.pad_ff);
    let wire = |n_wires: u32| -> Result<(f64, f64)> {
        let l = crate::bondwire::effective_inductance_nh(n_wires as usize, a.wire_mm, 100.0, a.wire_nh_per_mm)?;
        Ok((l, a.wire_ohm_per_mm * a.wire_mm / n_wires as f64))
    };
    let mut s = String::new();
    let _ = writeln!(s, "* Application circuit, off chip: the specification's stated assumptions from lna.toml");
    let _ = writeln!(
        s,
        "* [assumptions]: bond wires of {} nH/mm and {} ohm/mm, {} fF pads, LB {} nH at Q {} ({} Hz).",
        a.wire_nh_per_mm, a.wire_ohm_per_mm, a.pad_ff, n.lb_nh, a.lb_q, a.lb_q_freq_hz
    );
    // Supplies and grounds; node 0 is the board ground.
    let _ = writeln!(s, "vvdd vdd_b 0 {{vdd}}");
    for (pin, board, count) in
        [("vdd", "vdd_b", a.vdd_wires), ("vss", "0", a.vss_wires), ("gnd_dec", "0", a.gnd_dec_wires)]
    {
        let (l, r) = wire(count)?;
        let _ = writeln!(s, "lw_{pin} {board} w_{pin} {l:.6}n\nrw_{pin} w_{pin} {pin} {r:.6}");
        if pin != "vss" {
            let _ = writeln!(s, "cp_{pin} {pin} vss {pad}");
        }
    }
    // Emitter wires, coupled.
    let m = crate::bondwire::inductance_matrix_nh(wires, len, pitch, a.wire_nh_per_mm)?;
    let r_e = a.wire_ohm_per_mm * len;
    for i in 0..wires {
        let _ = writeln!(s, "le{i} 0 we{i} {:.6}n\nre{i} we{i} emit {r_e:.6}", m[i][i]);
    }
    for i in 0..wires {
        for j in (i + 1)..wires {
            let _ = writeln!(s, "ke{i}_{j} le{i} le{j} {:.6}", m[i][j] / (m[i][i] * m[j][j]).sqrt());
        }
    }
    let _ = writeln!(s, "cp_emit emit vss {pad}");
    // Trim bits from the board.
    let (lw, rw) = wire(1)?;
    for k in 0..4 {
        let _ = writeln!(s, "vt{k} t{k}_b 0 {{vdd*b{k}}}\nlw_t{k} t{k}_b w_t{k} {lw:.6}n\nrw_t{k} w_t{k} t{k} {rw:.6}\ncp_t{k} t{k} vss {pad}");
    }
    // Input: port or source, LB with its R, the rf_in wire, the pad.
    let r_lb = 2.0 * std::f64::consts::PI * a.lb_q_freq_hz * n.lb_nh * 1e-9 / a.lb_q;
    if ports {
        let _ = writeln!(s, "v1 p1 0 dc 0 ac 1 portnum 1 z0 {}", a.z0_ohm);
        let _ = writeln!(s, "v2 p2 0 dc 0 ac 0 portnum 2 z0 {}", a.z0_ohm);
    } else {
        let _ = writeln!(s, "rsrc p1 0 {}\nrload p2 0 {}", a.z0_ohm, a.z0_ohm);
    }
    let _ = writeln!(s, "lb p1 lb_m {}n\nrlb lb_m lb_o {r_lb:.6}", n.lb_nh);
    let _ = writeln!(s, "lw_rf_in lb_o w_rf_in {lw:.6}n\nrw_rf_in w_rf_in rf_in {rw:.6}\ncp_rf_in rf_in vss {pad}");
    let _ =
        writeln!(s, "cp_rf_out rf_out vss {pad}\nrw_rf_out rf_out w_rf_out {rw:.6}\nlw_rf_out w_rf_out p2 {lw:.6}n");
    let _ = writeln!(s, "Xdut rf_in rf_out emit vdd vss gnd_dec t0 t1 t2 t3 lna_core");
    Ok(s)
}

fn bench_head(d: &Design, n: &Net, title: &str, what: &str, ports: bool) -> Result<String> {
    Ok(format!(
        "* {title}\n* Generated by `sura net lna.toml` (src/net.rs) from lna.toml; edit lna.toml, not this file.\n* {what}\n* signoff supplies the models, temperature and {{vdd}}.\n{}",
        app_circuit(d, n, ports)?
    ))
}

fn bits_of(code: u32) -> String {
    format!(".param b0 = {} b1 = {} b2 = {} b3 = {}\n", code & 1, (code >> 1) & 1, (code >> 2) & 1, (code >> 3) & 1)
}

/// The code in force, read as logic levels at the chip's trim pins after an
/// op, so a run that sets b0..b3 (or a corner's params) prints its own code.
/// One expression: a vector made before an alterparam and reset is not seen
/// in the next op's plot.
pub const TRIM_CODE_FIGURE: &str = "let trim_code = (v(t0) gt v(vdd_b) / 2) + 2 * (v(t1) gt v(vdd_b) / 2) + 4 * (v(t2) gt v(vdd_b) / 2) + 8 * (v(t3) gt v(vdd_b) / 2)\n";

/// dc: supply current and the VCE of every active HBT at the nominal code.
pub fn dc_bench(d: &Design, n: &Net) -> Result<String> {
    let mut s = bench_head(
        d,
        n,
        "dc bench of lna_core",
        "idd over every branch; VCE of Q1, Q2 and Qref; the trim code.",
        false,
    )?;
    s += &bits_of(n.code_nominal);
    let _ = write!(
        s,
        ".control
op
let idd_ma = -i(vvdd) * 1e3
* Every unit of an array shares its nodes in the schematic: one VCE an array.
let vce = vector(3)
let vce[0] = v(xdut.q1c) - v(emit)
let vce[1] = v(xdut.outc) - v(xdut.q1c)
let vce[2] = v(xdut.vb) - v(vss)
let vce_q1_v = vce[0]
let vce_q2_v = vce[1]
let vce_ref_v = vce[2]
let vce_max_v = vecmax(vce)
let vce_min_v = vecmin(vce)
{TRIM_CODE_FIGURE}print idd_ma vce_max_v vce_min_v trim_code vce_q1_v vce_q2_v vce_ref_v
.endc
.end
"
    );
    Ok(s)
}

/// The figures of the dac bench from the vector idd of the 16 codes, in code
/// order: monotonic (1 when every step rises) and the largest |DNL| in LSB,
/// the LSB being the end-point step (idd[15] - idd[0]) / 15.
pub const DAC_FIGURES: &str = "let step = idd[1,15] - idd[0,14]
let lsb = (idd[15] - idd[0]) / 15
let dnl = abs(step / lsb - 1)
let dnl_max_lsb = vecmax(dnl)
let monotonic = vecmin(step) gt 0
print monotonic dnl_max_lsb
";

/// dac: all 16 codes, the supply current at each.
pub fn dac_bench(d: &Design, n: &Net) -> Result<String> {
    let mut s = bench_head(
        d,
        n,
        "dac bench of lna_core",
        "idd at each of the 16 trim codes; monotonic and DNL of the trim.",
        false,
    )?;
    s += &bits_of(0);
    let mut mos = String::new();
    for k in 0..4 {
        // inverter pmos (d tb, g t, s vdd), inverter nmos (d tb, g t, s vss), switch (d leg, g tb, s vdd)
        let (t, tb, leg) = (format!("v(t{k})"), format!("v(xdut.tb{k})"), format!("v(xdut.leg{k})"));
        for (fig, terms) in [
            ("vgs", [format!("{t} - v(vdd)"), format!("{t} - v(vss)"), format!("{tb} - v(vdd)")]),
            ("vgd", [format!("{t} - {tb}"), format!("{t} - {tb}"), format!("{tb} - {leg}")]),
            ("vds", [format!("{tb} - v(vdd)"), format!("{tb} - v(vss)"), format!("{leg} - v(vdd)")]),
        ] {
            for (j, e) in terms.iter().enumerate() {
                let _ = writeln!(mos, "  let mos_{fig}[code * 12 + {}] = abs({e})", k * 3 + j);
            }
        }
    }
    s += &".control
let idd = vector(16)
let mos_vgs = vector(192)
let mos_vgd = vector(192)
let mos_vds = vector(192)
let code = 0
while code < 16
  let c = code
  let bit0 = c - 2 * floor(c / 2)
  let c = floor(c / 2)
  let bit1 = c - 2 * floor(c / 2)
  let c = floor(c / 2)
  let bit2 = c - 2 * floor(c / 2)
  let c = floor(c / 2)
  let bit3 = c - 2 * floor(c / 2)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  alterparam b3 = $&bit3
  reset
  op
  let idd[code] = -i(vvdd) * 1e3
{MOS_LINES}  let code = code + 1
end
* Largest terminal voltages of any DAC MOS over all codes; sg13_hv is rated
* VGS <= 3.3 V (process specification, sections 2.4 and 2.5).
let mos_vgs_max_v = vecmax(mos_vgs)
let mos_vgd_max_v = vecmax(mos_vgd)
let mos_vds_max_v = vecmax(mos_vds)
print mos_vgs_max_v mos_vgd_max_v mos_vds_max_v
let idd_code0_ma = idd[0]
let idd_code15_ma = idd[15]
print idd_code0_ma idd_code15_ma
"
    .replace("{MOS_LINES}", &mos);
    s += DAC_FIGURES;
    s += ".endc\n.end\n";
    Ok(s)
}

/// The sp bench's figures from S_1_1, S_2_1 and NF over the band and the
/// circuit temperature in kelvin in the variable tkel: NF referred to 290 K
/// (review F1). tkel is a variable, not a vector: a vector set before the sp
/// analysis is not seen in the sp plot, where a node of the same name would
/// read its AC voltage instead.
pub const SP_FIGURES: &str = "let s11_db = real(db(S_1_1))
let s21_db = real(db(S_2_1))
let s11_max_db = vecmax(s11_db)
let s21_min_db = vecmin(s21_db)
* ngspice's nf is in dB and referred to the circuit temperature T:
* F290 = 1 + (F_T - 1) T / 290 K.
let f_t = 10^(real(NF) / 10)
let f290 = 1 + (f_t - 1) * $tkel / 290
let nf290_db = real(10 * log10(f290))
let nf_max_db = vecmax(nf290_db)
print nf_max_db s11_max_db s21_min_db
";

/// sp: NF, S11 and S21 from 1.2 to 1.6 GHz in 10 MHz steps at the nominal code.
pub fn sp_bench(d: &Design, n: &Net) -> Result<String> {
    let mut s = bench_head(
        d,
        n,
        "sp bench of lna_core",
        "NF (referred to 290 K), S11 and S21 from 1.2 to 1.6 GHz, 10 MHz steps.",
        true,
    )?;
    s += &bits_of(n.code_nominal);
    s += "* The circuit temperature, for the NF reference.\nbtemp tnode 0 v = temper\nrtemp tnode 0 1g\n";
    let _ = write!(
        s,
        ".control\nop\nlet tk = v(tnode) + 273.15\nset tkel = $&tk\n{TRIM_CODE_FIGURE}print trim_code\nsp lin 41 1.2e9 1.6e9 1\n{SP_FIGURES}.endc\n.end\n"
    );
    Ok(s)
}

/// K and mu from vectors s11, s12, s21, s22 (the stab bench copies S into them):
/// K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|), D = S11 S22 - S12 S21;
/// mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|).
pub const STAB_FIGURES: &str = "let dd = s11 * s22 - s12 * s21
let k = (1 - mag(s11)^2 - mag(s22)^2 + mag(dd)^2) / (2 * mag(s12 * s21))
let s11c = real(s11) - j(imag(s11))
let mu = (1 - mag(s11)^2) / (mag(s22 - dd * s11c) + mag(s12 * s21))
let k_min = vecmin(real(k))
let mu_min = vecmin(real(mu))
print k_min mu_min
";

/// stab: K and mu from 0.1 to 20 GHz, 200 points a decade, every bond wire in.
pub fn stab_bench(d: &Design, n: &Net) -> Result<String> {
    let mut s = bench_head(
        d,
        n,
        "stab bench of lna_core",
        "K and mu from 0.1 to 20 GHz, 200 points a decade, with every bond wire.",
        true,
    )?;
    s += &bits_of(n.code_nominal);
    let _ = write!(
        s,
        ".control\nsp dec 200 1e8 2e10\nlet s11 = S_1_1\nlet s12 = S_1_2\nlet s21 = S_2_1\nlet s22 = S_2_2\n{STAB_FIGURES}.endc\n.end\n"
    );
    Ok(s)
}

/// The whole deck at typ, for a reader: models, cells and the dc bench.
pub fn testbench(d: &Design, n: &Net, kit_libs: &str, cells: &str) -> Result<String> {
    let dc = dc_bench(d, n)?;
    let body = dc.replace("{vdd}", &format!("{VDD_V}")).replace("{vdd*b", &format!("{{{VDD_V}*b"));
    Ok(format!(
        "* lna_tb: lna_core at typ with the dc bench; generated by `sura net` (src/net.rs).\n{kit_libs}{cells}{}",
        body.lines().skip(1).collect::<Vec<_>>().join("\n") + "\n"
    ))
}

/// A deck that reads the mirror at one corner: I_C(Q1) from VPQ1, I_C(Qref)
/// from VPQREF, I_ref from VPREF, at the nominal code. For the tests.
pub fn mirror_deck(d: &Design, n: &Net, corner: &spice::Corner) -> Result<String> {
    let core = lna_core(d, n, Probes { on: true })?;
    let dc = dc_bench(d, n)?;
    let harness: String = dc
        .lines()
        .skip(1)
        .take_while(|l| !l.starts_with(".control"))
        .map(|l| format!("{l}\n"))
        .collect::<String>()
        .replace("{vdd}", &format!("{}", corner.vdd))
        .replace("{vdd*b", &format!("{{{}*b", corner.vdd));
    Ok(format!(
        "* sura net: the mirror of lna_core at corner {}\n{}{}{}{harness}.control\nop\nlet ic_q1_a = v.xdut.vpq1#branch\nlet ic_ref_a = v.xdut.vpqref#branch\nlet iref_a = v.xdut.vpref#branch\nprint ic_q1_a ic_ref_a iref_a\n.endc\n.end\n",
        corner.name,
        corner.lib_lines(),
        npn_array(d).spice(),
        core.spice(),
    ))
}

// ---------------------------------------------------------------- the command

pub struct NetOptions {
    pub design: PathBuf,
    pub root: PathBuf,
    pub limits: PathBuf,
    pub run_dir: PathBuf,
}

pub struct Written {
    pub files: Vec<PathBuf>,
    pub derived: bool,
}

pub fn header(cmd: &str) -> String {
    format!("* Generated by `{cmd}` (src/net.rs) from lna.toml; edit lna.toml, not this file.\n")
}

/// Whether `a` and `b` name one folder that exists (through any link or `..`).
fn same_folder(a: &Path, b: &Path) -> bool {
    use std::os::unix::fs::MetadataExt;
    match (std::fs::metadata(a), std::fs::metadata(b)) {
        (Ok(x), Ok(y)) => x.is_dir() && x.dev() == y.dev() && x.ino() == y.ino(),
        _ => false,
    }
}

pub fn run(o: &NetOptions) -> Result<Written> {
    let d = Design::load(&o.design)?;
    let kit = Kit::open(&d.kit)?;
    if d.assumptions.is_none() {
        bail!("{} has no [assumptions]: the benches need the off-chip models", o.design.display());
    }
    if let Some(n) = &d.net {
        n.check_size(&d.size).with_context(|| format!("in {}", o.design.display()))?;
    }
    let corners = spice::corners(&o.limits)?;
    let typ =
        corners.iter().find(|c| c.name == "typ").ok_or_else(|| anyhow!("no corner typ in {}", o.limits.display()))?;

    // Every [size] key the derivation needs, before the first simulation.
    let from = match &d.net {
        Some(_) => None,
        None => Some(from_size(&d, &o.design)?),
    };

    // Every output checked before the first simulation
    let cells = o.root.join("cells");
    let benches = o.root.join("benches");
    let out_dir = o.root.join("build/net");
    let paths = [
        cells.join("lna_core.spice"),
        cells.join("npn_array.spice"),
        benches.join("dc.sp"),
        benches.join("dac.sp"),
        benches.join("sp.sp"),
        benches.join("stab.sp"),
        out_dir.join("lna_tb.spice"),
    ];
    for p in &paths {
        files::check_creatable(p)?;
    }
    if d.net.is_none() {
        files::check_writable(&o.design)?;
    }

    // One run at a time writes under this root: two runs into one root left
    // benches of two records. The claim holds until run returns, every file
    // written.
    let _out_lock = files::claim_run_folder(&out_dir, "net")
        .with_context(|| format!("cannot write under --root {} while another run holds its build/net: wait for it, or give this run its own --root", o.root.display()))?;

    let (n, derived) = match (&d.net, from) {
        (Some(n), _) => (n.clone(), false),
        (None, Some(from)) => {
            // A --run-dir that is the output folder is held already: a second
            // claim by this process would refuse it (flock is per open file).
            let _lock = if same_folder(&o.run_dir, &out_dir) {
                None
            } else {
                Some(files::claim_run_folder(&o.run_dir, "net")?)
            };
            let op = unit_op(&kit, &o.limits, d.size.nx, from.ic_unit_ma, &o.run_dir)?;
            (derive(&d, &from, op)?, true)
        }
        (None, None) => unreachable!("from_size is looked up wherever [net] is absent"),
    };

    // Every text before the first write
    let core = lna_core(&d, &n, Probes::default())?;
    let arr = npn_array(&d);
    arr.check()?;
    let core_text = format!("{}{}", header("sura net lna.toml"), core.spice());
    let arr_text = format!("{}{}", header("sura net lna.toml"), arr.spice());
    let tb = testbench(&d, &n, &typ.lib_lines(), &format!("{arr_text}{core_text}"))?;
    let texts =
        [core_text, arr_text, dc_bench(&d, &n)?, dac_bench(&d, &n)?, sp_bench(&d, &n)?, stab_bench(&d, &n)?, tb];
    let record = if derived { Some(record_with_net(&o.design, &n)?) } else { None };

    let mut written = vec![];
    for (path, text) in paths.iter().zip(&texts) {
        if let Some(dir) = path.parent() {
            files::make_folder(dir)?;
        }
        files::write_whole(path, text.as_bytes())?;
        written.push(path.clone());
    }
    if let Some(text) = record {
        files::write_whole(&o.design, text.as_bytes())?;
    }
    Ok(Written { files: written, derived })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_dangling_net_or_an_open_port_fails() {
        let mut s = Subckt::new("x", &["a", "b"]);
        s.add("R1", &["a", "n1"], "r", &[]);
        s.add("R2", &["n1", "b"], "r", &[]);
        assert!(s.check().is_ok());
        let mut open = s.clone();
        open.ports.push("c".into());
        assert!(open.check().unwrap_err().to_string().contains("port c"));
        let mut dangling = s.clone();
        dangling.add("R3", &["a", "n2"], "r", &[]);
        assert!(dangling.check().unwrap_err().to_string().contains("net n2"));
        let mut twice = s.clone();
        twice.add("R1", &["a", "b"], "r", &[]);
        assert!(twice.check().unwrap_err().to_string().contains("two instances"));
    }

    #[test]
    fn resistor_geometry_by_hand() {
        // 5218 ohm: 0.5 um wide; l = (5218 - 140) x 0.506 / (0.988 x 260) = 10.00 um.
        let (w, l) = rppd_geometry(5218.0).unwrap();
        assert_eq!(w, 0.5);
        assert!((l - 10.0).abs() < 0.01, "{l}");
        let (w, l) = rsil_geometry(7.886).unwrap();
        assert_eq!(w, 10.0);
        assert!((l - 10.0).abs() < 0.05, "{l}");
        // 50 ohm: 35 ohm of heads at 2 um leaves 0.23 um of body, under 0.5 um.
        assert!(rppd_geometry(50.0).is_err());
        assert!(rppd_geometry(f64::NAN).is_err());
        // 3.758 pF: a 50 um square.
        assert!((cmim_side_um(3.758).unwrap() - 50.0).abs() < 0.01);
    }
}
