use crate::design::{Circuit, Currents, Design};
use crate::kit::Kit;
use crate::spice::{self, Corner};
use anyhow::{anyhow, bail, Context, Result};
use std::path::Path;

// UNIT OPERATING POINT

/// What a one-unit operating point gives: VBE and beta at I_C.
#[derive(Debug, Clone, Copy)]
pub struct UnitOp {
    pub vbe_v: f64,
    pub beta: f64,
}

/// VBE and beta of one unit carrying `ic_ma`, diode-connected through a 0 V
/// ammeter in its base, at the typical corner of the specification.
pub fn unit_op(kit: &Kit, typ: &Corner, nx: u32, ic_ma: f64, folder: &Path) -> Result<UnitOp> {
    // The source feeds I_C + I_B. One fixed-point step brings I_C to ic_ma
    // within a part in 1e4 at beta near 800.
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

// BUDGETS

// Stated first cuts that `derive` turns into the [net] values, held or moved by the benches
pub const RL_DROP_V: f64 = 0.40; // RL's share of the 1.8 V headroom
pub const RB_NOISE_SHARE: f64 = 0.01; // Rb's noise adds about 50 ohm / Rb to F
pub const LSB_SHARE: f64 = 0.04; // DAC LSB as a share of I_ref
pub const CODE_NOMINAL: u32 = 8; // mid-scale of 0 to 15
pub const REF_NX: u32 = 2; // stripes of the reference unit: its current is m Nx / 2 times less than Q1's
pub const DIVIDER_UA: f64 = 100.0; // vcas divider current
pub const COUT_PF: f64 = 5.0;
pub const CDEC_VDD_PF: f64 = 10.0;
pub const CDEC_VCAS_PF: f64 = 10.0;
pub const CDEC_VB_PF: f64 = 5.0;
pub const RB2_OHM: f64 = 0.0; // Q2's series base resistor, none (studies/q2_base_damping.md)
pub const L_SUPPLY_NH: f64 = 1.5; // bond wires of a supply and its return, together

// DERIVATION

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
/// `record` and the missing key. The emitter wires must be at the pitch of
/// [assumptions].
pub fn from_size(d: &Design, record: &Path) -> Result<FromSize> {
    let size = &d.size;
    let need = |key: &str| anyhow!("{} [size] has no {key}: run `sura size` first", record.display());
    let f = FromSize {
        ic_unit_ma: size.ic_unit_ma.ok_or_else(|| need("ic_unit_ma"))?,
        le_wires: size.le_wires.ok_or_else(|| need("le_wires"))?,
        le_length_mm: size.le_length_mm.ok_or_else(|| need("le_length_mm"))?,
        le_pitch_um: size.le_pitch_um.ok_or_else(|| need("le_pitch_um"))?,
        lb_nh: size.lb_nh.ok_or_else(|| need("lb_nh"))?,
    };

    let a = d.assumptions().with_context(|| format!("in {}", record.display()))?;
    if f.le_pitch_um != a.wire_pitch_um {
        bail!(
            "{} [size] le_pitch_um = {} but [assumptions] wire_pitch_um = {}: run `sura size` again",
            record.display(),
            f.le_pitch_um,
            a.wire_pitch_um
        );
    }
    Ok(f)
}

/// [net] from [size], [assumptions], the unit's operating point and the
/// typical supply `vdd_v`.
pub fn derive(d: &Design, from: &FromSize, op: UnitOp, vdd_v: f64) -> Result<Circuit> {
    let size = &d.size;
    let a = d.assumptions()?;
    let ic_ma = from.ic_unit_ma;
    let m = size.m as f64;

    // Load and base resistors
    let rl_ohm = (RL_DROP_V / (m * ic_ma * 1e-3)).round();
    let rb_ohm = (a.z0_ohm / RB_NOISE_SHARE).round();
    let ib_a = ic_ma * 1e-3 / op.beta;

    // Qref has ref_nx stripes at the array's density, so it carries `share` of
    // a unit's current. vb is Qref's VBE plus the drop of its base current over
    // k = m / share Rb in series, the same as Q1's m x I_B over one Rb.
    let ref_nx = REF_NX.min(size.nx) as f64;
    let share = ref_nx / size.nx as f64;
    let vb_v = op.vbe_v + ib_a * m * rb_ohm;

    // Reference current and DAC legs
    let iref_total_a = share * ic_ma * 1e-3 + (m + share) * ib_a;
    let ilsb_a = LSB_SHARE * iref_total_a;
    let rfix_ohm = ((vdd_v - vb_v) / (iref_total_a - CODE_NOMINAL as f64 * ilsb_a)).round();
    let rleg_ohm = ((vdd_v - vb_v) / ilsb_a).round();

    // vcas sets Q1's VCE to vcas - VBE and Q2's to (vdd - RL drop) - (vcas - VBE):
    // equal at vcas = (vdd - drop + 2 VBE) / 2.
    let vcas_v = ((vdd_v - RL_DROP_V + 2.0 * op.vbe_v) / 2.0 * 1000.0).round() / 1000.0;
    let rcas_top_ohm = ((vdd_v - vcas_v) / (DIVIDER_UA * 1e-6)).round();
    let rcas_bot_ohm = (vcas_v / (DIVIDER_UA * 1e-6)).round();

    // Each decoupling MIM is damped by a series R of sqrt(L/C) with the supply wires.
    let damp = |c_pf: f64| ((L_SUPPLY_NH * 1e-9 / (c_pf * 1e-12)).sqrt() * 10.0).round() / 10.0;

    let n = Circuit {
        rl_ohm,
        rb_ohm,
        rb2_ohm: RB2_OHM,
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
        cin_pf: a.dc_block_pf,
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
        ref_nx: REF_NX.min(size.nx),
        le_wires: from.le_wires,
        le_length_mm: from.le_length_mm,
        le_pitch_um: from.le_pitch_um,
        lb_nh: from.lb_nh,
        from_nx: size.nx,
        from_m: size.m,
        from_ic_unit_ma: ic_ma,
    };
    n.validate()?;
    Ok(n)
}

// RECORD

/// The design record with [net] set to `n` and nothing else changed.
pub fn record_with_net(design: &Path, n: &Circuit) -> Result<String> {
    let text = std::fs::read_to_string(design).with_context(|| format!("cannot read {}", design.display()))?;
    let mut doc: toml_edit::DocumentMut =
        text.parse().with_context(|| format!("{} does not parse", design.display()))?;
    let net_doc: toml_edit::DocumentMut = toml::to_string(n)?.parse()?;
    let mut t = net_doc.as_table().clone();
    t.decor_mut().set_prefix(
        "\n# Written by `sura net` (src/net/) where lna.toml had no [net]: the values it\n# derived from [size] and one simulated unit. Edit a value and `sura net` keeps it.\n# from_nx, from_m and from_ic_unit_ma name the [size] it was derived for.\n",
    );
    doc["net"] = toml_edit::Item::Table(t);
    let out = doc.to_string();

    // Read back
    Design::parse(&out).context("the written record does not read back")?;
    Ok(out)
}

/// A design record's text with [currents] set to `c` at its end and nothing else changed.
pub fn record_with_currents(text: &str, c: &Currents) -> Result<String> {
    #[derive(serde::Serialize)]
    struct Wrap<'a> {
        currents: &'a Currents,
    }
    let mut doc: toml_edit::DocumentMut = text.parse().context("the design record does not parse")?;
    doc.remove("currents");
    let mut out = doc.to_string().trim_end().to_string();
    out += "\n\n# Written by `sura net` (src/net/currents.rs) on every run: the DC current into every\n\
            # terminal of lna_core's and lna_bias's instances, in mA and in netlist order, at the\n\
            # corner and code of the largest supply current within the idd row. `sura tile` holds\n\
            # every DC path of the layout to the process specification's limits at these currents.\n";
    out += &toml::to_string(&Wrap { currents: c })?;
    Design::parse(&out).context("the written record does not read back")?;
    Ok(out)
}
