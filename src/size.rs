use crate::bondwire;
use crate::design::{Assumptions, Design};
use crate::files::{self, say};
use crate::noise;
use crate::sweep::{Point, SweepFile, SweepOptions};
use anyhow::{anyhow, bail, Context, Result};
use num_complex::Complex64;
use std::f64::consts::PI;
use std::path::{Path, PathBuf};

// LIMITS AND TOLERANCES

pub const TOL_FMIN_DB: f64 = 0.05; // Fmin of different Nx within this count as equal
pub const TOL_ROPT: f64 = 0.10; // Ropt within this fraction of rsopt counts as reached
pub const NX_REQUIRED: [u32; 4] = [1, 2, 5, 10]; // in the sweeps, and in the study at one unit
pub const STUDY_M: [u32; 5] = [1, 2, 4, 8, 16]; // instance counts of the parallel-units study
pub const M_MAX: u32 = 256; // largest m searched

// Stated assumptions until the benches measure them. The bias branch takes a 2-stripe reference
// unit at the array's density, the vcas divider (0.1 mA) and the trim DAC. The core current may
// rise by TRIM_HEADROOM at the top trim code and the worst corner.
pub const BIAS_RESERVE_MA: f64 = 0.5;
pub const TRIM_HEADROOM: f64 = 0.10;

pub const LE_LENGTH_AIM_MM: f64 = 0.8; // emitter down-bond length aimed at
pub const LE_WIRES_MAX: usize = 4;

pub const TOL_STUDY_FMIN_DB: f64 = 0.05;
pub const TOL_STUDY_ROPT_M: f64 = 0.02;
pub const TOL_STUDY_ROPT_NX: f64 = 0.10;

// SWEEPS

pub fn load_sweep(path: &Path) -> Result<SweepFile> {
    let text = std::fs::read_to_string(path).with_context(|| format!("cannot read sweep {}", path.display()))?;
    let f: SweepFile = toml::from_str(&text).with_context(|| format!("sweep {} does not parse", path.display()))?;
    if f.point.is_empty() {
        bail!("sweep {} holds no point", path.display());
    }
    if f.units != 1 {
        bail!("sweep {} is of {} units in parallel, not one unit", path.display(), f.units);
    }

    // Figures within bounds
    f.check().with_context(|| format!("sweep {}", path.display()))?;
    Ok(f)
}

/// The sweeps, one a Nx, all of one device, kit, frequency, VCB and temperature.
pub fn load_sweeps(paths: &[PathBuf]) -> Result<Vec<SweepFile>> {
    let sweeps: Vec<SweepFile> = paths.iter().map(|p| load_sweep(p)).collect::<Result<_>>()?;
    let first = sweeps.first().ok_or_else(|| anyhow!("no sweep given"))?;

    // Same conditions
    for (s, p) in sweeps.iter().zip(paths) {
        if (s.kit.as_str(), s.device.as_str(), s.corner.as_str())
            != (first.kit.as_str(), first.device.as_str(), first.corner.as_str())
            || s.freq != first.freq
            || s.vcb != first.vcb
            || s.temp != first.temp
        {
            bail!(
                "sweep {} differs from {} in kit, device, corner, frequency, VCB or temperature",
                p.display(),
                paths[0].display()
            );
        }
    }

    // Every Nx needed, none twice
    for nx in NX_REQUIRED {
        if !sweeps.iter().any(|s| s.nx == nx) {
            bail!("no sweep of Nx = {nx}: size needs Nx = 1, 2, 5 and 10 (`sura sweep --nx {nx}`)");
        }
    }
    let mut seen: Vec<u32> = sweeps.iter().map(|s| s.nx).collect();
    seen.sort();
    if seen.windows(2).any(|w| w[0] == w[1]) {
        bail!("two sweeps of one Nx");
    }
    Ok(sweeps)
}

// CHOICE OF NX, M AND BIAS

/// Nx from (Nx, Fmin at its least-M bias) pairs: those within `tol_db` of the
/// least Fmin count as equal, and the largest Nx of them wins.
pub fn pick_nx(candidates: &[(u32, f64)], tol_db: f64) -> Result<u32> {
    if candidates.is_empty() || candidates.iter().any(|(_, f)| !f.is_finite()) {
        bail!("pick Nx: no candidates, or an Fmin that is not a number");
    }

    // Fmin hardly moves with Nx in the kit's model, and an exact comparison
    // would pick Nx = 1 on a difference of 0.001 dB.
    let least = candidates.iter().map(|c| c.1).fold(f64::INFINITY, f64::min);
    Ok(candidates.iter().filter(|c| c.1 - least <= tol_db).map(|c| c.0).max().unwrap())
}

/// The supply-current limit of the specification (the spec row named idd).
pub fn idd_limit_ma(limits: &Path) -> Result<f64> {
    let text = std::fs::read_to_string(limits).with_context(|| format!("cannot read {}", limits.display()))?;
    let v: toml::Value = toml::from_str(&text).with_context(|| format!("{} does not parse", limits.display()))?;
    let rows =
        v.get("spec").and_then(|s| s.as_array()).ok_or_else(|| anyhow!("{} has no [[spec]]", limits.display()))?;
    let row = rows
        .iter()
        .find(|r| r.get("name").and_then(|n| n.as_str()) == Some("idd"))
        .ok_or_else(|| anyhow!("{} has no spec row named idd", limits.display()))?;
    let max = row.get("max").and_then(|v| v.as_float().or_else(|| v.as_integer().map(|i| i as f64)));
    let unit = row.get("unit").and_then(|u| u.as_str());
    match (max, unit) {
        (Some(limit), Some("mA")) if limit > 0.0 => Ok(limit),
        _ => bail!("spec row idd in {} has no max in mA", limits.display()),
    }
}

/// The current the core may draw: the idd limit less the bias branch, over the
/// trim headroom.
pub fn core_limit_ma(idd_limit_ma: f64) -> f64 {
    (idd_limit_ma - BIAS_RESERVE_MA) / (1.0 + TRIM_HEADROOM)
}

/// Ropt and Xopt of one unit at a point, ohm.
pub fn zopt_unit(point: &Point) -> Complex64 {
    1.0 / Complex64::new(point.gopt_s, point.bopt_s)
}

/// Noise measure M, linear, of `units` units at `point` from a source
/// rsopt + j Xopt of the array. None where the available gain is 1 or less,
/// where M means nothing.
pub fn array_measure(point: &Point, units: u32, rsopt: f64) -> Result<Option<f64>> {
    // m identical units keep Fmin and divide Zopt by m (thesis, section 4.4.10
    // and Addendum E). The array from Ys is the unit from Ys/m, so the unit's
    // sweep point gives F, GA and M without a new run.
    let zopt_array = zopt_unit(point) / units as f64;
    let ys_array = 1.0 / Complex64::new(rsopt, zopt_array.im);
    let ys_unit = ys_array / units as f64;
    let f = point.params().f_at(ys_unit);

    // GA is undefined where the output reflects more than it receives, so
    // such a source is no candidate.
    let s = point.s();
    let y0 = 1.0 / crate::sweep::Z0_OHM;
    let gs = (y0 - ys_unit) / (y0 + ys_unit);
    let gout = s[1][1] + s[0][1] * s[1][0] * gs / (1.0 - s[0][0] * gs);
    if !(gout.norm() < 1.0) {
        return Ok(None);
    }
    let ga = noise::available_gain(s, ys_unit, crate::sweep::Z0_OHM)?;
    if ga <= 1.0 {
        return Ok(None);
    }
    noise::noise_measure(f, ga).map(Some)
}

#[derive(Debug, Clone, PartialEq)]
pub struct Choice {
    pub point: usize, // index into the sweep's points
    pub units: u32,
    pub measure: f64, // noise measure M, linear
    pub core_ma: f64,
    pub ropt_ohm: f64,
}

/// The (point, m) of least M with m x I_C within `limit_ma` (None: no limit).
/// Ties go to the lower current.
pub fn choose(points: &[Point], rsopt: f64, limit_ma: Option<f64>) -> Result<Choice> {
    if !(rsopt.is_finite() && rsopt > 0.0) {
        bail!("rsopt = {rsopt} ohm: must be above 0");
    }
    let mut best: Option<Choice> = None;
    for (i, p) in points.iter().enumerate() {
        for m in 1..=M_MAX {
            let core_ma = m as f64 * p.ic_ma;
            if limit_ma.is_some_and(|l| core_ma > l) {
                break;
            }
            let Some(measure) = array_measure(p, m, rsopt)? else { continue };
            let better = match &best {
                None => true,
                Some(b) => measure < b.measure || (measure == b.measure && core_ma < b.core_ma),
            };
            if better {
                best = Some(Choice { point: i, units: m, measure, core_ma, ropt_ohm: zopt_unit(p).re / m as f64 });
            }
        }
    }
    best.ok_or_else(|| anyhow!("no point of the sweep fits one unit within {:.3} mA", limit_ma.unwrap_or(f64::NAN)))
}

/// At the point `index` the designer set: the m whose Ropt lies nearest
/// rsopt (on a log scale) within the current limit. M is NaN where it is
/// undefined, as for one common-emitter unit that a strongly inductive
/// source makes potentially unstable.
pub fn choose_at(points: &[Point], index: usize, rsopt: f64, limit_ma: f64) -> Result<Choice> {
    let p = &points[index];
    let units_max = (limit_ma / p.ic_ma).floor() as u32;
    if units_max == 0 {
        bail!("one unit at {:.4} mA/um^2 draws {:.3} mA, over the {limit_ma:.3} mA limit", p.jc_ma_um2, p.ic_ma);
    }

    let ropt = zopt_unit(p).re;
    let units = (1..=units_max.min(M_MAX))
        .min_by(|a, b| {
            let da = (ropt / *a as f64 / rsopt).ln().abs();
            let db = (ropt / *b as f64 / rsopt).ln().abs();
            da.total_cmp(&db)
        })
        .unwrap();
    let measure = array_measure(p, units, rsopt)?.unwrap_or(f64::NAN);
    Ok(Choice { point: index, units, measure, core_ma: units as f64 * p.ic_ma, ropt_ohm: ropt / units as f64 })
}

// SMALL-SIGNAL PARAMETERS

/// Small-signal parameters of m units from the unit's S (thesis, section 4.4.12).
#[derive(Debug, Clone)]
pub struct Extracted {
    pub c_pi_ff: f64,
    pub c_mu_ff: f64,
    pub gm_ms: f64,
    pub rb_ohm: f64,
    pub ft_ghz: f64,
}

pub fn y_from_s(s: [[Complex64; 2]; 2], z0: f64) -> [[Complex64; 2]; 2] {
    let one = Complex64::new(1.0, 0.0);
    let ds = (one + s[0][0]) * (one + s[1][1]) - s[0][1] * s[1][0];
    [
        [((one - s[0][0]) * (one + s[1][1]) + s[0][1] * s[1][0]) / ds / z0, -2.0 * s[0][1] / ds / z0],
        [-2.0 * s[1][0] / ds / z0, ((one + s[0][0]) * (one - s[1][1]) + s[0][1] * s[1][0]) / ds / z0],
    ]
}

fn inv2(y: [[Complex64; 2]; 2]) -> [[Complex64; 2]; 2] {
    let d = y[0][0] * y[1][1] - y[0][1] * y[1][0];
    [[y[1][1] / d, -y[0][1] / d], [-y[1][0] / d, y[0][0] / d]]
}

pub fn extract(point: &Point, units: u32, freq_hz: f64) -> Result<Extracted> {
    let w = 2.0 * PI * freq_hz;
    let y_unit = y_from_s(point.s(), crate::sweep::Z0_OHM);
    let y = y_unit.map(|r| r.map(|v| v * units as f64));
    let z = inv2(y);
    let c_mu = -1.0 / (w * (z[1][1] - z[1][0]).im); // (4.104)
    let c_pi = (y[0][0] + y[0][1]).im / w; // (4.105)
    let gm = (y[1][0] - y[0][1]).norm(); // (4.106)
    let rb = (z[0][0] - z[0][1]).re; // (4.107)
    let ft = gm / (2.0 * PI * (c_pi + c_mu));
    for (name, v) in [("C_mu", c_mu), ("C_pi", c_pi), ("gm", gm), ("fT", ft)] {
        if !(v.is_finite() && v > 0.0) {
            bail!("extraction at m = {units}: {name} = {v:e} is not a positive number");
        }
    }
    Ok(Extracted { c_pi_ff: c_pi * 1e15, c_mu_ff: c_mu * 1e15, gm_ms: gm * 1e3, rb_ohm: rb, ft_ghz: ft / 1e9 })
}

// EMITTER WIRES

#[derive(Debug, Clone, PartialEq)]
pub struct Wires {
    pub count: u32,
    pub length_mm: f64,
    pub pitch_um: f64,
    pub le_nh: f64,
}

/// Emitter bond wires that give `target_nh` with their mutual inductance:
/// for each count up to LE_WIRES_MAX the length that gives it, then the count
/// whose length lies nearest LE_LENGTH_AIM_MM.
pub fn emitter_wires(target_nh: f64, assumptions: &Assumptions) -> Result<Wires> {
    if !(target_nh.is_finite() && target_nh > 0.0) {
        bail!("L_E target {target_nh} nH: must be above 0");
    }
    let pitch_um = assumptions.wire_pitch_um;
    let l_of = |n: usize, len: f64| bondwire::effective_inductance_nh(n, len, pitch_um, assumptions.wire_nh_per_mm);

    let mut best: Option<Wires> = None;
    for n in 1..=LE_WIRES_MAX {
        let (mut lo, mut hi) = (0.05, 5.0);
        if l_of(n, lo)? > target_nh || l_of(n, hi)? < target_nh {
            continue;
        }

        // Length by bisection
        for _ in 0..60 {
            let mid = 0.5 * (lo + hi);
            if l_of(n, mid)? < target_nh {
                lo = mid;
            } else {
                hi = mid;
            }
        }

        // Bonder's 10 um step
        let length_mm = (0.5 * (lo + hi) * 100.0).round() / 100.0;
        let w = Wires { count: n as u32, length_mm, pitch_um, le_nh: l_of(n, length_mm)? };
        if best.as_ref().is_none_or(|b| (w.length_mm - LE_LENGTH_AIM_MM).abs() < (b.length_mm - LE_LENGTH_AIM_MM).abs())
        {
            best = Some(w);
        }
    }
    best.ok_or_else(|| anyhow!("no count of 1 to {LE_WIRES_MAX} wires at {pitch_um} um pitch gives {target_nh} nH"))
}

// SIZING

/// What `size` writes into lna.toml's [size].
#[derive(Debug, Clone)]
pub struct Sizing {
    pub nx: u32,
    pub m: u32,
    pub jc_ma_um2: f64,
    pub ic_unit_ma: f64,
    pub rsopt_ohm: f64,
    pub ropt_ohm: f64,
    pub ropt_reached: bool,
    pub fmin_db: f64,
    pub measure_db: f64,      // m_db of the record
    pub measure_cost_db: f64, // m_cost_db of the record
    pub le_nh: f64,
    pub wires: Wires,
    pub lb_nh: f64,

    // Reported, not written
    pub core_ma: f64,
    pub core_limit_ma: f64,
    pub free: Choice,
    pub free_jc: f64,
    pub extracted: Extracted,
    pub le_target_nh: f64,
    pub lb_total_nh: f64,
    pub lb_noise_nh: f64,
    pub rin_ohm: f64, // r_b + wT L_E through the pad, with LB in place

    // Input network LB is tuned against
    pub pad_ff: f64,
    pub rf_in_wire_nh: f64,
    pub dc_block_pf: f64,

    pub nx_fmin: Vec<(u32, f64)>,
    pub jc_set: Option<f64>, // density the designer set
}

/// The sweep point of a density set by the designer: the nearest grid point,
/// which must lie within 5 % of it.
pub fn point_at(points: &[Point], jc: f64) -> Result<usize> {
    if !(jc.is_finite() && jc > 0.0) {
        bail!("density {jc} mA/um^2: must be above 0");
    }
    let i = noise::index_of_least(&points.iter().map(|p| (p.jc_ma_um2 / jc).ln().abs()).collect::<Vec<_>>())?;
    if ((points[i].jc_ma_um2 / jc) - 1.0).abs() > 0.05 {
        bail!(
            "density {jc} mA/um^2: the nearest sweep point is {:.4} mA/um^2, more than 5 % away",
            points[i].jc_ma_um2
        );
    }
    Ok(i)
}

pub fn size(sweeps: &[SweepFile], rsopt: f64, idd_limit_ma: f64, assumptions: &Assumptions) -> Result<Sizing> {
    size_at(sweeps, rsopt, idd_limit_ma, None, assumptions)
}

/// As `size`. With `jc` the density is the designer's (the nearest sweep
/// point), and m brings Ropt nearest rsopt there within the current limit.
/// The M cost against the free least-M choice is reported either way.
pub fn size_at(
    sweeps: &[SweepFile],
    rsopt: f64,
    idd_limit_ma: f64,
    jc: Option<f64>,
    assumptions: &Assumptions,
) -> Result<Sizing> {
    // Nx, m and bias
    let nx_fmin: Vec<(u32, f64)> = sweeps.iter().map(|s| (s.nx, s.best.fmin_db)).collect();
    let nx = pick_nx(&nx_fmin, TOL_FMIN_DB)?;
    let sw = sweeps.iter().find(|s| s.nx == nx).unwrap();
    let limit = core_limit_ma(idd_limit_ma);
    if !(limit > 0.0) {
        bail!("idd {idd_limit_ma} mA leaves no core current after {BIAS_RESERVE_MA} mA of bias branch");
    }
    let c = match jc {
        None => choose(&sw.point, rsopt, Some(limit))?,
        Some(j) => choose_at(&sw.point, point_at(&sw.point, j)?, rsopt, limit)?,
    };
    let free = choose(&sw.point, rsopt, None)?;
    let p = &sw.point[c.point];

    // L_E and its wires
    let ex = extract(p, c.units, sw.freq)?;
    let w = 2.0 * PI * sw.freq;
    let le_target_nh = rsopt / (2.0 * PI * ex.ft_ghz * 1e9) * 1e9;
    let wires = emitter_wires(le_target_nh, assumptions)?;

    // Series L that tunes out C_pi with the realised L_E (thesis, section 4.5, (4.116))
    let lb_total_nh = 1.0 / (w * w * ex.c_pi_ff * 1e-15) * 1e9 - wires.le_nh;

    // The off-chip LB counts the input network. The pad shunts the base
    // node, and the rf_in wire, LB and the DC block are in series with it.
    // LB makes the whole input real.
    let j = Complex64::new(0.0, 1.0);
    let wt = 2.0 * PI * ex.ft_ghz * 1e9;
    let z_dev = ex.rb_ohm + wt * wires.le_nh * 1e-9 + j * (w * wires.le_nh * 1e-9 - 1.0 / (w * ex.c_pi_ff * 1e-15));
    let rf_in_wire_nh = assumptions.wire_nh(1)?;
    let z_node = 1.0 / (1.0 / z_dev + j * w * assumptions.pad_ff * 1e-15);
    let z_rest = z_node + j * w * rf_in_wire_nh * 1e-9 - j / (w * assumptions.dc_block_pf * 1e-12);
    let lb_nh = -z_rest.im / w * 1e9;
    let rin_ohm = z_node.re;
    let lb_noise_nh = (zopt_unit(p) / c.units as f64).im / w * 1e9 - wires.le_nh;

    let ropt_reached = (c.ropt_ohm - rsopt).abs() <= TOL_ROPT * rsopt;
    Ok(Sizing {
        nx,
        m: c.units,
        jc_ma_um2: p.jc_ma_um2,
        ic_unit_ma: p.ic_ma,
        rsopt_ohm: rsopt,
        ropt_ohm: c.ropt_ohm,
        ropt_reached,
        fmin_db: p.fmin_db,
        measure_db: noise::db(c.measure),
        measure_cost_db: noise::db(c.measure) - noise::db(free.measure),
        le_nh: wires.le_nh,
        wires,
        lb_nh,
        core_ma: c.core_ma,
        core_limit_ma: limit,
        free_jc: sw.point[free.point].jc_ma_um2,
        free,
        extracted: ex,
        le_target_nh,
        lb_total_nh,
        lb_noise_nh,
        rin_ohm,
        pad_ff: assumptions.pad_ff,
        rf_in_wire_nh,
        dc_block_pf: assumptions.dc_block_pf,
        nx_fmin,
        jc_set: jc,
    })
}

// REPORT AND RECORD

pub fn report(sizing: &Sizing) -> String {
    // Nx
    let mut r = String::new();
    r += "Nx: Fmin at the least-M bias of each sweep\n";
    for (nx, f) in &sizing.nx_fmin {
        r += &format!("  Nx = {nx:>2}: {f:.4} dB\n");
    }
    r += &format!("  within {TOL_FMIN_DB} dB count as equal; the largest Nx wins: Nx = {}\n", sizing.nx);

    // m and bias
    r += &format!(
        "core current limit: {:.3} mA (idd limit less {BIAS_RESERVE_MA} mA of bias branch, over {:.0} % trim headroom)\n",
        sizing.core_limit_ma,
        TRIM_HEADROOM * 100.0
    );
    let m_text =
        if sizing.measure_db.is_finite() { format!("{:.4} dB", sizing.measure_db) } else { "undefined".to_string() };
    r += &format!(
        "chosen: m = {}, jc = {:.4} mA/um^2, I_C = {:.4} mA a unit, {:.3} mA in all; Ropt = {:.1} ohm for rsopt = {:.1} ohm; Fmin {:.4} dB, M {m_text}\n",
        sizing.m, sizing.jc_ma_um2, sizing.ic_unit_ma, sizing.core_ma, sizing.ropt_ohm, sizing.rsopt_ohm, sizing.fmin_db
    );
    if sizing.ropt_reached {
        r += &format!("  Ropt reached: within {:.0} % of rsopt\n", TOL_ROPT * 100.0);
    } else {
        r += &format!(
            "  Ropt NOT reached: {:.1} ohm is {:.0} % from rsopt {:.1} ohm; no m within {:.3} mA reaches it\n",
            sizing.ropt_ohm,
            (sizing.ropt_ohm / sizing.rsopt_ohm - 1.0) * 100.0,
            sizing.rsopt_ohm,
            sizing.core_limit_ma
        );
    }
    if let Some(j) = sizing.jc_set {
        r += &format!("  density set by the designer: {j} mA/um^2 (the nearest sweep point)\n");
    }
    if !sizing.measure_db.is_finite() {
        r += "  M is undefined there: one common-emitter unit is potentially unstable from rsopt + j Xopt, so its cost is not stated\n";
    }

    // Cost of the current limit
    let cost = if sizing.measure_cost_db.is_finite() {
        format!("the choice costs {:.4} dB of M", sizing.measure_cost_db)
    } else {
        "the choice's cost in M is not stated".to_string()
    };
    r += &format!(
        "without the current limit: m = {}, jc = {:.4} mA/um^2, {:.3} mA, M {:.4} dB; {cost}\n",
        sizing.free.units,
        sizing.free_jc,
        sizing.free.core_ma,
        noise::db(sizing.free.measure),
    );

    // Small-signal parameters, L_E and LB
    let e = &sizing.extracted;
    r += &format!(
        "m units at the chosen bias: C_pi {:.1} fF, C_mu {:.1} fF, gm {:.1} mS, r_b {:.2} ohm, fT {:.2} GHz\n",
        e.c_pi_ff, e.c_mu_ff, e.gm_ms, e.rb_ohm, e.ft_ghz
    );
    r += &format!(
        "L_E = rsopt / (2 pi fT) = {:.3} nH: {} wire(s) of {:.2} mm at {:.0} um pitch give {:.3} nH with mutual inductance\n",
        sizing.le_target_nh, sizing.wires.count, sizing.wires.length_mm, sizing.wires.pitch_um, sizing.le_nh
    );
    r += &format!(
        "LB: 1/(w^2 C_pi) - L_E = {:.2} nH in series; with the {} fF pad, the {} nH rf_in wire and the {} pF DC block counted, LB = {:.2} nH off chip; Re(Zin) then {:.1} ohm (r_b + wT L_E through the pad)\n",
        sizing.lb_total_nh, sizing.pad_ff, sizing.rf_in_wire_nh, sizing.dc_block_pf, sizing.lb_nh, sizing.rin_ohm
    );
    r += &format!(
        "  for reference, Xopt of the array tuned by LB alone would ask {:.2} nH in series\n",
        sizing.lb_noise_nh
    );
    r
}

/// Writes [size] of the design record and nothing else: other tables and
/// their comments stay as they are.
pub fn write_size(design: &Path, sizing: &Sizing) -> Result<()> {
    let text = std::fs::read_to_string(design).with_context(|| format!("cannot read {}", design.display()))?;
    let mut doc: toml_edit::DocumentMut =
        text.parse().with_context(|| format!("{} does not parse", design.display()))?;

    // New [size] table
    let round = |v: f64, d: i32| (v * 10f64.powi(d)).round() / 10f64.powi(d);
    let mut t = toml_edit::Table::new();
    t.decor_mut().set_prefix(
        "\n# Written by `sura size` (src/size.rs) from the sweeps; see doc/sizing.md.\n# nx and m are the array's; the rest says where they came from.\n",
    );
    t["nx"] = toml_edit::value(sizing.nx as i64);
    t["m"] = toml_edit::value(sizing.m as i64);
    t["jc_ma_um2"] = toml_edit::value(round(sizing.jc_ma_um2, 6));
    t["ic_unit_ma"] = toml_edit::value(round(sizing.ic_unit_ma, 6));
    t["rsopt_ohm"] = toml_edit::value(sizing.rsopt_ohm);
    t["ropt_ohm"] = toml_edit::value(round(sizing.ropt_ohm, 3));
    t["ropt_reached"] = toml_edit::value(sizing.ropt_reached);
    t["fmin_db"] = toml_edit::value(round(sizing.fmin_db, 5));
    if sizing.measure_db.is_finite() {
        t["m_db"] = toml_edit::value(round(sizing.measure_db, 5));
        t["m_cost_db"] = toml_edit::value(round(sizing.measure_cost_db, 5));
    }
    t["le_nh"] = toml_edit::value(round(sizing.le_nh, 4));
    t["le_wires"] = toml_edit::value(sizing.wires.count as i64);
    t["le_length_mm"] = toml_edit::value(sizing.wires.length_mm);
    t["le_pitch_um"] = toml_edit::value(sizing.wires.pitch_um);
    t["lb_nh"] = toml_edit::value(round(sizing.lb_nh, 3));
    t["tol_fmin_db"] = toml_edit::value(TOL_FMIN_DB);
    t["tol_ropt"] = toml_edit::value(TOL_ROPT);
    if let Some(j) = sizing.jc_set {
        t["jc_set_ma_um2"] = toml_edit::value(j);
    }

    // In place of the old one
    if doc.get("size").is_none() {
        bail!("{} has no [size] table to replace", design.display());
    }
    doc["size"] = toml_edit::Item::Table(t);
    let out = doc.to_string();

    // Read back
    crate::design::Design::parse(&out).context("the written record does not read back")?;
    crate::files::write_whole(design, out.as_bytes())
}

// PARALLEL-UNITS STUDY

/// m separate instances of one Nx at one density, and Nx = 1, 2, 5, 10 at the
/// same density.
#[derive(Debug, Clone)]
pub struct Study {
    pub jc_ma_um2: f64,
    pub by_m: Vec<(u32, f64, f64)>,  // (m, Fmin dB, Ropt ohm) at Nx of the choice
    pub by_nx: Vec<(u32, f64, f64)>, // (Nx, Fmin dB, Ropt ohm) at m = 1
}

#[derive(Debug, Clone, PartialEq)]
pub struct Spreads {
    pub fmin_m_db: f64,
    pub ropt_m: f64,
    pub fmin_nx_db: f64,
    pub ropt_nx: f64,
}

/// Sweep options for the study: the chosen sweep's kit, device, corner, VCB,
/// frequency and temperature, at the chosen density.
pub fn study_options(
    chosen: &SweepFile,
    sizing: &Sizing,
    limits: &Path,
    run_dir: &Path,
    workers: usize,
) -> SweepOptions {
    SweepOptions {
        kit: chosen.kit.clone(),
        device: chosen.device.clone(),
        nx: sizing.nx,
        units: 1,
        freq_hz: chosen.freq,
        vcb_v: chosen.vcb,
        corner: chosen.corner.clone(),
        temp_c: Some(chosen.temp),
        points: 1,
        jc_min_ma_um2: sizing.jc_ma_um2,
        jc_max_ma_um2: sizing.jc_ma_um2,
        limits: limits.to_path_buf(),
        run_dir: run_dir.to_path_buf(),
        workers,
        progress: false,
    }
}

pub fn run_study(base: &SweepOptions, nx: u32, jc: f64, unit_counts: &[u32], nx_values: &[u32]) -> Result<Study> {
    let _lock = crate::files::claim_run_folder(&base.run_dir, "size")?;
    let one = |units: u32, nx: u32| -> Result<(f64, f64)> {
        let o = SweepOptions {
            units,
            nx,
            run_dir: base.run_dir.join(format!("m{units}_nx{nx}")),
            progress: false,
            ..base.clone()
        };
        let r = crate::sweep::run_at(&o, &[jc])?;
        let p = &r.file.point[0];
        Ok((p.fmin_db, zopt_unit(p).re))
    };

    let mut by_m = vec![];
    for &m in unit_counts {
        let (f, r) = one(m, nx).with_context(|| format!("study at m = {m}"))?;
        by_m.push((m, f, r));
    }

    let mut by_nx = vec![];
    for &n in nx_values {
        let (f, r) = one(1, n).with_context(|| format!("study at Nx = {n}"))?;
        by_nx.push((n, f, r));
    }
    Ok(Study { jc_ma_um2: jc, by_m, by_nx })
}

fn spread_db(values: &[f64]) -> f64 {
    values.iter().cloned().fold(f64::NEG_INFINITY, f64::max) - values.iter().cloned().fold(f64::INFINITY, f64::min)
}

// (largest - least) / least
fn spread_rel(values: &[f64]) -> f64 {
    let lo = values.iter().cloned().fold(f64::INFINITY, f64::min);
    (values.iter().cloned().fold(f64::NEG_INFINITY, f64::max) - lo) / lo
}

pub fn spreads(study: &Study) -> Result<Spreads> {
    if study.by_m.len() < 2 || study.by_nx.len() < 2 {
        bail!("the study needs two or more m and two or more Nx");
    }
    let all = study.by_m.iter().chain(&study.by_nx);
    if all.clone().any(|(k, f, r)| *k == 0 || !f.is_finite() || !(r.is_finite() && *r > 0.0)) {
        bail!("the study holds a figure that is not a number");
    }

    Ok(Spreads {
        fmin_m_db: spread_db(&study.by_m.iter().map(|x| x.1).collect::<Vec<_>>()),
        ropt_m: spread_rel(&study.by_m.iter().map(|x| x.2 * x.0 as f64).collect::<Vec<_>>()),
        fmin_nx_db: spread_db(&study.by_nx.iter().map(|x| x.1).collect::<Vec<_>>()),
        ropt_nx: spread_rel(&study.by_nx.iter().map(|x| x.2 * x.0 as f64).collect::<Vec<_>>()),
    })
}

/// The study's spreads against the stated tolerances; a miss is an error.
pub fn check_spreads(spread: &Spreads) -> Result<()> {
    let mut miss = vec![];
    if !(spread.fmin_m_db <= TOL_STUDY_FMIN_DB) {
        miss.push(format!("Fmin over m spreads {:.4} dB, above {TOL_STUDY_FMIN_DB} dB", spread.fmin_m_db));
    }
    if !(spread.ropt_m <= TOL_STUDY_ROPT_M) {
        miss.push(format!("Ropt x m spreads {:.2} %, above {:.0} %", spread.ropt_m * 100.0, TOL_STUDY_ROPT_M * 100.0));
    }
    if !(spread.fmin_nx_db <= TOL_STUDY_FMIN_DB) {
        miss.push(format!("Fmin over Nx spreads {:.4} dB, above {TOL_STUDY_FMIN_DB} dB", spread.fmin_nx_db));
    }
    if !(spread.ropt_nx <= TOL_STUDY_ROPT_NX) {
        miss.push(format!(
            "Ropt x Nx spreads {:.2} %, above {:.0} %",
            spread.ropt_nx * 100.0,
            TOL_STUDY_ROPT_NX * 100.0
        ));
    }
    if miss.is_empty() {
        Ok(())
    } else {
        bail!("parallel-units study: {}", miss.join("; "))
    }
}

pub fn study_report(study: &Study, spread: &Spreads) -> String {
    let mut r = format!("parallel-units study at jc = {:.4} mA/um^2\n", study.jc_ma_um2);
    for (m, f, ropt) in &study.by_m {
        r += &format!(
            "  m = {m:>2} instances: Fmin {f:.4} dB, Ropt {ropt:.2} ohm, Ropt x m {:.1} ohm\n",
            ropt * *m as f64
        );
    }
    for (n, f, ropt) in &study.by_nx {
        r += &format!(
            "  Nx = {n:>2}, one unit: Fmin {f:.4} dB, Ropt {ropt:.2} ohm, Ropt x Nx {:.1} ohm\n",
            ropt * *n as f64
        );
    }
    r += &format!(
        "  spreads: Fmin over m {:.4} dB (tol {TOL_STUDY_FMIN_DB}), Ropt x m {:.3} % (tol {:.0} %), Fmin over Nx {:.4} dB (tol {TOL_STUDY_FMIN_DB}), Ropt x Nx {:.2} % (tol {:.0} %)\n",
        spread.fmin_m_db,
        spread.ropt_m * 100.0,
        TOL_STUDY_ROPT_M * 100.0,
        spread.fmin_nx_db,
        spread.ropt_nx * 100.0,
        TOL_STUDY_ROPT_NX * 100.0
    );
    r
}

// COMMAND

pub struct SizeOptions {
    pub rsopt: f64,
    pub out: PathBuf,
    pub sweeps: Vec<PathBuf>,
    pub limits: PathBuf,
    pub run_dir: PathBuf,
    pub workers: Option<usize>,
    pub no_study: bool,
    pub jc: Option<f64>,
}

/// `sura size`: the report, the parallel-units study unless left out, then [size].
pub fn command(o: &SizeOptions) -> Result<()> {
    // Workers before anything is printed
    if o.workers == Some(0) {
        bail!("workers = 0: at least one ngspice run at a time");
    }

    // Record, sweeps and limit
    let d = Design::load(&o.out)?;
    let a = d.assumptions().with_context(|| format!("in {}", o.out.display()))?;
    files::check_writable(&o.out)?;
    let sweeps = load_sweeps(&o.sweeps)?;
    let idd = idd_limit_ma(&o.limits)?;

    // Sizing, study, then the record
    let s = size_at(&sweeps, o.rsopt, idd, o.jc, a)?;
    say(&report(&s))?;
    if !o.no_study {
        let chosen = sweeps.iter().find(|f| f.nx == s.nx).expect("size picks the Nx of one of its sweeps");
        let base = study_options(chosen, &s, &o.limits, &o.run_dir, files::workers_or_cores(o.workers));
        let study = run_study(&base, s.nx, s.jc_ma_um2, &STUDY_M, &NX_REQUIRED)?;
        let spread = spreads(&study)?;
        say(&study_report(&study, &spread))?;
        check_spreads(&spread)?;
    }
    write_size(&o.out, &s)?;
    say(&format!("wrote [size] of {}\n", o.out.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fmin_within_tolerance_picks_the_larger_nx_in_both_orders() {
        // The kit's case: Fmin rises by 0.001 dB from Nx = 1 to 10.
        assert_eq!(pick_nx(&[(1, 0.206), (10, 0.207)], TOL_FMIN_DB).unwrap(), 10);
        assert_eq!(pick_nx(&[(10, 0.207), (1, 0.206)], TOL_FMIN_DB).unwrap(), 10);

        // Just past the tolerance, both orders
        assert_eq!(pick_nx(&[(1, 0.200), (10, 0.2501)], TOL_FMIN_DB).unwrap(), 1);
        assert_eq!(pick_nx(&[(10, 0.2501), (1, 0.200)], TOL_FMIN_DB).unwrap(), 1);

        // Just inside it
        assert_eq!(pick_nx(&[(1, 0.200), (10, 0.2499)], TOL_FMIN_DB).unwrap(), 10);

        // No candidates, or not a number
        assert!(pick_nx(&[], TOL_FMIN_DB).is_err());
        assert!(pick_nx(&[(1, f64::NAN)], TOL_FMIN_DB).is_err());
    }

    #[test]
    fn core_limit_by_hand() {
        // (8 - 0.5) / 1.1 = 6.8182 mA.
        assert!((core_limit_ma(8.0) - 6.818182).abs() < 1e-6);
    }

    fn good() -> Spreads {
        Spreads { fmin_m_db: 0.001, ropt_m: 0.001, fmin_nx_db: 0.003, ropt_nx: 0.1 }
    }

    #[test]
    fn a_case_just_past_each_study_tolerance_fails() {
        assert!(check_spreads(&good()).is_ok());
        let cases = [
            Spreads { fmin_m_db: TOL_STUDY_FMIN_DB + 1e-6, ..good() },
            Spreads { ropt_m: TOL_STUDY_ROPT_M + 1e-6, ..good() },
            Spreads { fmin_nx_db: TOL_STUDY_FMIN_DB + 1e-6, ..good() },
            Spreads { ropt_nx: TOL_STUDY_ROPT_NX + 1e-6, ..good() },
            Spreads { ropt_nx: f64::NAN, ..good() },
        ];
        for c in cases {
            assert!(check_spreads(&c).is_err(), "{c:?} passed");
        }

        // Just inside each
        let edge = Spreads {
            fmin_m_db: TOL_STUDY_FMIN_DB - 1e-6,
            ropt_m: TOL_STUDY_ROPT_M - 1e-6,
            fmin_nx_db: TOL_STUDY_FMIN_DB - 1e-6,
            ropt_nx: TOL_STUDY_ROPT_NX - 1e-6,
        };
        assert!(check_spreads(&edge).is_ok());
    }

    #[test]
    fn spreads_by_hand() {
        // Ropt x m: 100 x 1 and 51 x 2 = 102: (102 - 100) / 100 = 2 %.
        let s = Study {
            jc_ma_um2: 0.3,
            by_m: vec![(1, 0.20, 100.0), (2, 0.21, 51.0)],
            by_nx: vec![(1, 0.2, 1000.0), (2, 0.2, 500.0)],
        };
        let spread = spreads(&s).unwrap();
        assert!((spread.ropt_m - 0.02).abs() < 1e-12);
        assert!((spread.fmin_m_db - 0.01).abs() < 1e-12);
        assert_eq!(spread.ropt_nx, 0.0);

        // Either order
        let s2 = Study { by_m: vec![(2, 0.21, 51.0), (1, 0.20, 100.0)], ..s.clone() };
        assert_eq!(spreads(&s2).unwrap(), spread);

        // One m only
        let bad = Study { by_m: vec![(1, 0.2, 100.0)], ..s };
        assert!(spreads(&bad).is_err());
    }

    fn assumptions() -> Assumptions {
        let d = Design::load(Path::new(concat!(env!("CARGO_MANIFEST_DIR"), "/lna.toml"))).unwrap();
        d.assumptions.unwrap()
    }

    #[test]
    fn emitter_wires_meet_their_target_with_mutual_inductance() {
        let a = assumptions();
        let w = emitter_wires(0.32, &a).unwrap();
        assert!((w.le_nh - 0.32).abs() < 0.005, "{w:?}");

        // Against bondwire directly
        let l = bondwire::effective_inductance_nh(w.count as usize, w.length_mm, a.wire_pitch_um, a.wire_nh_per_mm)
            .unwrap();
        assert!((l - w.le_nh).abs() < 1e-12);

        // Counted as L/n, n wires would be n x 0.32 mm long. The coupling makes them shorter.
        if w.count > 1 {
            assert!(w.length_mm < 0.32 * w.count as f64 / a.wire_nh_per_mm, "{w:?}");
        }

        // No target
        assert!(emitter_wires(0.0, &a).is_err());
        assert!(emitter_wires(f64::NAN, &a).is_err());
    }

    #[test]
    fn y_from_s_by_hand() {
        // A series 50 ohm resistor between the ports: Y11 = Y22 = 1/50, Y12 = Y21 = -1/50.
        // Its S on 50 ohm: S11 = S22 = 1/3, S12 = S21 = 2/3.
        let c = |v: f64| Complex64::new(v, 0.0);
        let y = y_from_s([[c(1.0 / 3.0), c(2.0 / 3.0)], [c(2.0 / 3.0), c(1.0 / 3.0)]], 50.0);
        assert!((y[0][0].re - 0.02).abs() < 1e-12 && (y[0][1].re + 0.02).abs() < 1e-12);
        assert!((y[1][0].re + 0.02).abs() < 1e-12 && (y[1][1].re - 0.02).abs() < 1e-12);
    }
}
