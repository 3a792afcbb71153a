use super::devices::{cmim, rppd, rppd_bent_geometry, rsil, um};
use super::netlist::{Probes, Subckt};
use crate::design::{Circuit, Design};
use anyhow::{bail, Result};

// Ports of lna_bias, in this order
pub const BIAS_PORTS: [&str; 10] = ["vdd", "vss", "gnd_dec", "t0", "t1", "t2", "t3", "vb", "bref", "vcas"];

/// Units of the reference's base chain: k = m Nx / ref_nx, each of Rb.
pub fn chain_units(d: &Design, n: &Circuit) -> Result<u32> {
    let stripes = d.size.m * d.size.nx;
    if n.ref_nx == 0 || stripes % n.ref_nx != 0 {
        bail!("m Nx = {stripes} is no multiple of net.ref_nx = {}: the mirror needs a whole count of Rb", n.ref_nx);
    }
    Ok(stripes / n.ref_nx)
}

/// The mirror's resistors, the trim DAC, the vcas divider and the damped
/// decoupling of vb and vcas, kit devices only. The reference HBT and Rb stay
/// in lna_core beside Q1.
pub fn lna_bias(d: &Design, n: &Circuit, probes: Probes) -> Result<Subckt> {
    let floor = d.bias_layout()?;
    let chain = chain_units(d, n)?;
    let mut s = Subckt::new("lna_bias", &BIAS_PORTS);
    s.note = vec![
        "lna_bias: bias resistors, trim DAC and vcas divider of lna_core, IHP SG13G2.".into(),
        format!(
            "Rfix {} ohm and legs of 1, 2, 4 and 8 units of {} ohm set I_ref into vb; {chain} x Rb ({} ohm)",
            n.rfix_ohm, n.rleg_ohm, n.rb_ohm
        ),
        "feed the base of Qref (bref). lna_core holds Qref and Rb; vb, bref and vcas cross to it.".into(),
    ];
    let vb_feed = if probes.on { "vb_p" } else { "vb" };

    // Reference current into vb
    rppd(&mut s, "XRFIX", "vdd", vb_feed, n.rfix_ohm)?;
    if probes.on {
        s.add("VPREF", &["vb_p", "vb"], "dc 0", &[]);
    }

    // Qref's base current is k = m Nx / ref_nx times less than Q1's, so k Rb in series
    // match the drops and Q1 carries k x I_C(Qref).
    for k in 1..=chain {
        let a = if k == 1 { "vb".to_string() } else { format!("rbr{}", k - 1) };
        let b = if k == chain { "bref".to_string() } else { format!("rbr{k}") };
        rppd(&mut s, &format!("XRBR{k}"), &a, &b, n.rb_ohm)?;
    }

    // Trim DAC, legs of 1, 2, 4 and 8 units, each unit a switch and a folded
    // rppd of its own. Every MOS is thick-oxide because the switches see vdd and
    // t0..t3 are 1.8 V logic.
    let (w_leg, l_leg) = rppd_bent_geometry(n.rleg_ohm, floor.leg_bends)?;
    let leg_params = [("w", um(w_leg)), ("l", um(l_leg)), ("b", floor.leg_bends.to_string())];
    for k in 0..4u32 {
        let t = format!("t{k}");
        let tb = format!("tb{k}");
        let leg = format!("leg{k}");
        // A bit of 1 pulls tb low and turns the leg's switches on.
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
        for unit in 1..=(1u32 << k) {
            s.add(
                &format!("XSW{k}_{unit}"),
                &[&leg, &tb, "vdd", "vdd"],
                "sg13_hv_pmos",
                &[("w", um(4.0)), ("l", um(0.5)), ("ng", "1".into()), ("m", "1".into())],
            );
            s.add(&format!("XRLEG{k}_{unit}"), &[&leg, vb_feed, "vss"], "rppd", &leg_params);
        }
    }

    // Dummy legs at the ends of the leg row, every terminal on vss
    for i in 1..=floor.leg_dummies {
        s.add(&format!("XRLEGD{i}"), &["vss", "vss", "vss"], "rppd", &leg_params);
    }

    // vcas divider
    rppd(&mut s, "XRCT", "vdd", "vcas", n.rcas_top_ohm)?;
    rppd(&mut s, "XRCB", "vcas", "vss", n.rcas_bot_ohm)?;

    // Decoupling on gnd_dec. A series rsil damps each MIM against the bond wires.
    for (node, c, r) in [("vcas", n.cdec_vcas_pf, n.rdec_vcas_ohm), ("vb", n.cdec_vb_pf, n.rdec_vb_ohm)] {
        let name = node.to_uppercase();
        rsil(&mut s, &format!("XRD_{name}"), node, &format!("dec_{node}"), r)?;
        cmim(&mut s, &format!("XCD_{name}"), &format!("dec_{node}"), "gnd_dec", c)?;
    }

    s.check()?;
    Ok(s)
}
