use super::bias::BIAS_PORTS;
use super::devices::{cmim, rppd, rsil};
use super::netlist::{Probes, Subckt};
use super::PORTS;
use crate::design::{Circuit, Design};
use anyhow::Result;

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

/// The signed-off schematic, kit devices only.
pub fn lna_core(d: &Design, n: &Circuit, probes: Probes) -> Result<Subckt> {
    let mut s = Subckt::new("lna_core", &PORTS);
    s.note = vec![
        "lna_core: inductively degenerated cascode LNA core, 1.4 GHz, IHP SG13G2.".into(),
        format!(
            "Q1, Q2: npn_array of m = {} npn13G2 Nx = {}; RL {} ohm; Rb {} ohm; bias by a",
            d.size.m, d.size.nx, n.rl_ohm, n.rb_ohm
        ),
        format!(
            "reference unit of Nx = {} with m Nx / {} x Rb; I_ref {:.2} uA at code {}, LSB {:.3} uA.",
            n.ref_nx, n.ref_nx, n.iref_ua, n.code_nominal, n.ilsb_ua
        ),
    ];
    let q1c = if probes.on { "q1c_p" } else { "q1c" };

    // Signal path
    // Top plates on b1, so the base feed runs on TopMetal1 and the bottom plate's
    // substrate capacitance sits on rf_in beside the pad's.
    cmim(&mut s, "XCin", "b1", "rf_in", n.cin_pf)?;
    s.add("XQ1", &[q1c, "b1", "emit", "vss"], "npn_array", &[]);
    if n.cbe_pf > 0.0 {
        // Lowers the input Q (thesis, section 4.4.11)
        cmim(&mut s, "XCBE", "b1", "emit", n.cbe_pf)?;
    }
    if probes.on {
        s.add("VPQ1", &["q1c", "q1c_p"], "dc 0", &[]);
    }
    let b2 = if n.rb2_ohm > 0.0 { "b2" } else { "vcas" };
    s.add("XQ2", &["outc", b2, "q1c", "vss"], "npn_array", &[]);
    rsil(&mut s, "XRL", "vdd", "outc", n.rl_ohm)?;
    cmim(&mut s, "XCout", "outc", "rf_out", n.cout_pf)?;

    // Optional feedback and output loads
    if n.rfb_ohm > 0.0 {
        // Shunt feedback lowers the input Q over the band and the gain below it.
        rppd(&mut s, "XRFB", "outc", "fb", n.rfb_ohm)?;
        cmim(&mut s, "XCFB", "b1", "fb", n.cfb_pf)?;
    }
    if n.rout_ohm > 0.0 {
        // Terminates rf_out below the band, where Cout no longer passes, for |S22| and mu.
        rppd(&mut s, "XROUT", "rf_out", "vss", n.rout_ohm)?;
    }
    if n.rsnub_ohm > 0.0 {
        rsil(&mut s, "XRSN", "rf_out", "snub", n.rsnub_ohm)?;
        cmim(&mut s, "XCSN", "snub", "vss", n.csnub_pf)?;
    }

    // Bias mirror with no follower. At 1.8 V a follower or beta helper puts Qref's
    // collector at two VBE (1.6 to 1.8 V), over the 1.5 V VCE limit and out of the
    // DAC's headroom. I_ref then carries the base currents of Q1 and Qref, about
    // (m + ref_nx / Nx) / (beta ref_nx / Nx) of it, which the trim absorbs.
    rppd(&mut s, "XRB", "vb", "b1", n.rb_ohm)?;
    let qref_c = if probes.on { "qref_c" } else { "vb" };
    s.add("XQREF", &[qref_c, "bref", "vss", "vss"], "npn13G2", &[("Nx", n.ref_nx.to_string())]);
    if probes.on {
        s.add("VPQREF", &["vb", "qref_c"], "dc 0", &[]);
    }

    // Mirror resistors, trim DAC, vcas divider and their decoupling
    s.add("XBIAS", &BIAS_PORTS, "lna_bias", &[]);

    // An optional series rppd between Q2's base and vcas. Any resistance there
    // raises Q1's collector load and the Miller capacitance at b1, which
    // detunes the input match at slow (studies/q2_base_damping.md).
    if n.rb2_ohm > 0.0 {
        rppd(&mut s, "XRB2", "vcas", "b2", n.rb2_ohm)?;
    }

    // Supply decoupling on gnd_dec, damped by a series rsil against the bond wires
    rsil(&mut s, "XRD_VDD", "vdd", "dec_vdd", n.rdec_vdd_ohm)?;
    cmim(&mut s, "XCD_VDD", "dec_vdd", "gnd_dec", n.cdec_vdd_pf)?;

    s.check()?;
    Ok(s)
}
