use super::netlist::Subckt;
use anyhow::{bail, Result};

// GEOMETRY

pub(super) fn um(length: f64) -> String {
    // 5 nm grid
    format!("{:.3}u", (length * 200.0).round() / 200.0)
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

/// rppd of a resistance folded by its PCell into bends + 1 segments, each of
/// length l. The kit's card takes leff = (b + 1) l + (2 weff / kappa + ps) b with
/// kappa 1.85 and ps 0.18 um, so l is chosen for the leff of the straight one.
pub fn rppd_bent_geometry(ohm: f64, bends: u32) -> Result<(f64, f64)> {
    let (w, straight) = rppd_geometry(ohm)?;
    let b = bends as f64;
    let l = (straight - (2.0 * (w + 0.006) / 1.85 + 0.18) * b) / (b + 1.0);
    if !(l.is_finite() && l >= 0.5) {
        bail!("rppd of {ohm} ohm in {} segments: length {l:.3} um is below 0.5 um", bends + 1);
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

/// Equal parts of a capacitance, each square and within MIM.g's 5625 um^2.
pub fn cmim_parts(pf: f64) -> Result<(u32, f64)> {
    const AREA_MAX_UM2: f64 = 5625.0; // MIM.g
    let side = cmim_side_um(pf)?;
    let parts = (side * side / AREA_MAX_UM2).ceil().max(1.0) as u32;
    Ok((parts, cmim_side_um(pf / parts as f64)?))
}

// INSTANCES

pub(super) fn rppd(s: &mut Subckt, name: &str, from: &str, to: &str, ohm: f64) -> Result<()> {
    let (w, l) = rppd_geometry(ohm)?;
    s.add(name, &[from, to, "vss"], "rppd", &[("w", um(w)), ("l", um(l))]);
    Ok(())
}

pub(super) fn rsil(s: &mut Subckt, name: &str, from: &str, to: &str, ohm: f64) -> Result<()> {
    let (w, l) = rsil_geometry(ohm)?;
    s.add(name, &[from, to, "vss"], "rsil", &[("w", um(w)), ("l", um(l))]);
    Ok(())
}

/// A MIM from its top plate to its bottom plate, as NAME_1, NAME_2, ... where
/// one part would be over MIM.g.
pub(super) fn cmim(s: &mut Subckt, name: &str, top: &str, bottom: &str, pf: f64) -> Result<()> {
    let (parts, side) = cmim_parts(pf)?;
    for k in 1..=parts {
        let part = if parts == 1 { name.to_string() } else { format!("{name}_{k}") };
        s.add(&part, &[top, bottom], "cap_cmim", &[("w", um(side)), ("l", um(side))]);
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn resistor_geometry_by_hand() {
        // 5218 ohm: 0.5 um wide; l = (5218 - 140) x 0.506 / (0.988 x 260) = 10.00 um.
        let (w, l) = rppd_geometry(5218.0).unwrap();
        assert_eq!(w, 0.5);
        assert!((l - 10.0).abs() < 0.01, "{l}");

        // 7.886 ohm: a 10 um square of rsil.
        let (w, l) = rsil_geometry(7.886).unwrap();
        assert_eq!(w, 10.0);
        assert!((l - 10.0).abs() < 0.05, "{l}");

        // 50 ohm: 35 ohm of heads at 2 um leaves 0.23 um of body, under 0.5 um.
        assert!(rppd_geometry(50.0).is_err());
        assert!(rppd_geometry(f64::NAN).is_err());

        // 163659 ohm straight is 322.10 um; in four segments with three bends
        // l = (322.10 - 3 x (2 x 0.506 / 1.85 + 0.18)) / 4 = 79.980 um.
        let (_, straight) = rppd_geometry(163659.0).unwrap();
        let (w, l) = rppd_bent_geometry(163659.0, 3).unwrap();
        assert!((straight - 322.10).abs() < 0.01, "{straight}");
        assert_eq!(w, 0.5);
        assert!((l - 79.98).abs() < 0.003, "{l}");
        assert!(rppd_bent_geometry(5218.0, 25).is_err());

        // 10 pF is an 81.57 um square of 6654 um^2: two parts of 5 pF, 57.68 um.
        let (parts, side) = cmim_parts(10.0).unwrap();
        assert_eq!(parts, 2);
        assert!((side - 57.68).abs() < 0.01, "{side}");
        assert_eq!(cmim_parts(8.4).unwrap().0, 1);
        assert_eq!(cmim_parts(8.5).unwrap().0, 2);

        // 3.758 pF: a 50 um square.
        assert!((cmim_side_um(3.758).unwrap() - 50.0).abs() < 0.01);
    }
}
