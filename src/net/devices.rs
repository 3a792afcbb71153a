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

pub(super) fn cmim(s: &mut Subckt, name: &str, from: &str, to: &str, pf: f64) -> Result<()> {
    let side = cmim_side_um(pf)?;
    s.add(name, &[from, to], "cap_cmim", &[("w", um(side)), ("l", um(side))]);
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

        // 3.758 pF: a 50 um square.
        assert!((cmim_side_um(3.758).unwrap() - 50.0).abs() < 0.01);
    }
}
