use crate::files::{self, say};
use crate::kit::{Kit, DEVICE, IC_MAX_STRIPE_MA, JC_MAX_MA_UM2, NX_MAX, STRIPE_AREA_UM2};
use crate::noise::{self, NoiseParams};
use crate::spice::{self, Corner, Values};
use anyhow::{anyhow, bail, Context, Result};
use num_complex::Complex64;
use serde::{Deserialize, Serialize};
use std::f64::consts::PI;
use std::path::{Path, PathBuf};

// DEVICE LIMITS

/// The temperatures the kit's models are specified for, in C. The SG13G2
/// Process Specification (Rev. 1.2), section 1.2 (Process Control), extracts
/// the coefficients of the temperature behaviour for -40 C < T < 125 C, and
/// its measurement conditions A.ad and A.af measure "in the range -40 C to
/// 125 C". The ends are taken in, because the specification's corners sit at
/// -40 C.
pub const TEMP_MIN_C: f64 = -40.0;
pub const TEMP_MAX_C: f64 = 125.0;

pub fn check_temp(temp_c: f64) -> Result<()> {
    if !(temp_c.is_finite() && (TEMP_MIN_C..=TEMP_MAX_C).contains(&temp_c)) {
        bail!(
            "temp = {temp_c} C: must lie from {TEMP_MIN_C} to {TEMP_MAX_C} C, the range the SG13G2 process \
             specification (section 1.2) gives the models' temperature behaviour for"
        );
    }
    Ok(())
}

/// `jc` in mA/um^2 of drawn emitter.
pub fn check_jc(what: &str, jc: f64) -> Result<()> {
    if !(jc.is_finite() && jc > 0.0 && jc <= JC_MAX_MA_UM2) {
        bail!(
            "{what} = {jc} mA/um^2: must lie above 0 and at most {JC_MAX_MA_UM2:.2} mA/um^2, the npn13G2's \
             largest collector current of {IC_MAX_STRIPE_MA} mA a stripe (process specification, section 3.1)"
        );
    }
    Ok(())
}

// Bounds for the options of a run and for a sweep file read back
fn check_set_up(nx: u32, units: u32, freq_hz: f64, vcb_v: f64, temp_c: Option<f64>) -> Result<()> {
    if !(1..=NX_MAX).contains(&nx) {
        bail!("nx = {nx}: npn13G2 has 1 to {NX_MAX} emitter stripes");
    }
    if !(1..=64).contains(&units) {
        bail!("units = {units}: 1 to 64 instances in parallel");
    }
    if !(freq_hz.is_finite() && freq_hz > 0.0) {
        bail!("freq = {freq_hz}: must be a frequency above 0 Hz");
    }
    if !(vcb_v.is_finite() && (0.0..=1.5).contains(&vcb_v)) {
        bail!("vcb = {vcb_v} V: must lie from 0 to 1.5 V");
    }
    if let Some(t) = temp_c {
        check_temp(t)?;
    }
    Ok(())
}

// SWEEP

pub const Z0_OHM: f64 = 50.0; // ports and load of the sp run
/// Admittance circles about ngspice's Yopt, as fractions of its Gopt. Both stay
/// inside Gs > 0 and are far enough apart for a well-conditioned fit.
pub const R_INNER: f64 = 0.3;
pub const R_OUTER: f64 = 0.7;
pub const PER_CIRCLE: usize = 6;

#[derive(Debug, Clone)]
pub struct SweepOptions {
    pub kit: String,
    pub device: String,
    pub nx: u32,
    /// Units in parallel, each its own instance (the parallel-units study of
    /// `size`); 1 for a sweep.
    pub units: u32,
    pub freq_hz: f64,
    pub vcb_v: f64,
    pub corner: String,
    pub temp_c: Option<f64>, // in place of the corner's
    pub points: usize,
    pub jc_min_ma_um2: f64,
    pub jc_max_ma_um2: f64,
    pub limits: PathBuf,
    pub run_dir: PathBuf,
    pub workers: usize,
    pub progress: bool,
}

impl SweepOptions {
    fn validate(&self) -> Result<()> {
        if self.device != DEVICE {
            bail!("device {:?}: SURA sweeps only {}", self.device, DEVICE);
        }
        check_set_up(self.nx, self.units, self.freq_hz, self.vcb_v, self.temp_c)?;
        if self.workers == 0 {
            bail!("workers = 0: at least one ngspice run at a time");
        }
        Ok(())
    }

    pub fn area_um2(&self) -> f64 {
        self.units as f64 * self.nx as f64 * STRIPE_AREA_UM2
    }

    pub fn grid(&self) -> Vec<f64> {
        let n = self.points;
        let (l0, l1) = (self.jc_min_ma_um2.ln(), self.jc_max_ma_um2.ln());
        (0..n).map(|i| (l0 + (l1 - l0) * i as f64 / (n - 1) as f64).exp()).collect()
    }
}

/// One bias point, as sweep.toml writes it.
#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Point {
    pub jc_ma_um2: f64,
    pub ic_ma: f64,
    pub fmin_db: f64,
    pub rn_ohm: f64,
    pub gopt_s: f64,
    pub bopt_s: f64,
    pub ga_db: f64,
    #[serde(rename = "m_db")]
    pub measure_db: f64, // noise measure at Yopt
    pub cond: f64,
    /// S of the unit at the point, 50 ohm: what `size` needs for GA at any
    /// source and for the Y and Z parameters of m units.
    pub s11_re: f64,
    pub s11_im: f64,
    pub s12_re: f64,
    pub s12_im: f64,
    pub s21_re: f64,
    pub s21_im: f64,
    pub s22_re: f64,
    pub s22_im: f64,
}

impl Point {
    pub fn s(&self) -> [[Complex64; 2]; 2] {
        let c = Complex64::new;
        [
            [c(self.s11_re, self.s11_im), c(self.s12_re, self.s12_im)],
            [c(self.s21_re, self.s21_im), c(self.s22_re, self.s22_im)],
        ]
    }

    pub fn params(&self) -> NoiseParams {
        NoiseParams {
            fmin: 10f64.powf(self.fmin_db / 10.0),
            rn_ohm: self.rn_ohm,
            gopt_s: self.gopt_s,
            bopt_s: self.bopt_s,
        }
    }

    /// Fails, naming the field, unless every figure lies within what a sweep of
    /// `stripes` emitter stripes (Nx times units) can give.
    pub fn check(&self, stripes: u32) -> Result<()> {
        let ic_max = stripes as f64 * IC_MAX_STRIPE_MA;
        let above_0 = "must be a number above 0";
        let bounded: [(&str, f64, bool, String); 7] = [
            ("jc_ma_um2", self.jc_ma_um2, self.jc_ma_um2 > 0.0 && self.jc_ma_um2 <= JC_MAX_MA_UM2, format!("must lie above 0 and at most {JC_MAX_MA_UM2:.2} mA/um^2 (the npn13G2's ICMAX)")),
            ("ic_ma", self.ic_ma, self.ic_ma > 0.0 && self.ic_ma <= ic_max, format!("must lie above 0 and at most {ic_max} mA ({stripes} stripes of {IC_MAX_STRIPE_MA} mA, the npn13G2's ICMAX)")),
            ("fmin_db", self.fmin_db, self.fmin_db > 0.0, format!("{above_0} dB: a transistor's Fmin is above 1")),
            ("rn_ohm", self.rn_ohm, self.rn_ohm > 0.0, format!("{above_0} ohm")),
            ("gopt_s", self.gopt_s, self.gopt_s > 0.0, format!("{above_0} S")),
            ("ga_db", self.ga_db, self.ga_db > 0.0, format!("{above_0} dB: the sweep takes M only where GA is above 1")),
            ("cond", self.cond, (1.0..=noise::COND_MAX).contains(&self.cond), format!("must lie from 1 to {}, the Lane fit's bound", noise::COND_MAX)),
        ];
        for (k, v, ok, why) in bounded {
            if !(v.is_finite() && ok) {
                bail!("{k} = {v}: {why}");
            }
        }
        let finite = [
            ("bopt_s", self.bopt_s),
            ("m_db", self.measure_db),
            ("s11_re", self.s11_re),
            ("s11_im", self.s11_im),
            ("s12_re", self.s12_re),
            ("s12_im", self.s12_im),
            ("s21_re", self.s21_re),
            ("s21_im", self.s21_im),
            ("s22_re", self.s22_re),
            ("s22_im", self.s22_im),
        ];
        for (k, v) in finite {
            if !v.is_finite() {
                bail!("{k} = {v}: must be a finite number");
            }
        }
        Ok(())
    }
}

/// ngspice's own figures at a point, from `.sp ... donoise`, for the second
/// simulation. Note that ngspice refers nfmin and rn to the circuit temperature.
#[derive(Debug, Clone)]
pub struct SpPoint {
    pub ic_a: f64,
    pub s: [[Complex64; 2]; 2],
    pub nfmin_t_db: f64,
    pub rn_t_ohm: f64,
    pub yopt_s: Complex64,
}

#[derive(Debug, Clone, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct SweepFile {
    pub kit: String,
    pub device: String,
    pub nx: u32,
    pub units: u32, // instances in parallel
    pub vcb: f64,
    pub freq: f64,
    pub temp: f64,
    pub corner: String,
    pub point: Vec<Point>,
    pub best: Point,
    pub least_f: Point,
}

impl SweepFile {
    /// Fails, naming the field and the point, unless `sura sweep` could have
    /// made the file.
    pub fn check(&self) -> Result<()> {
        check_set_up(self.nx, self.units, self.freq, self.vcb, Some(self.temp))?;
        let stripes = self.nx * self.units;
        let n = self.point.len();
        for (i, p) in self.point.iter().enumerate() {
            p.check(stripes).with_context(|| format!("[[point]] {} of {n}", i + 1))?;
        }
        self.best.check(stripes).context("[best]")?;
        self.least_f.check(stripes).context("[least_f]")?;
        Ok(())
    }
}

// DECKS

pub fn y_from_gamma(g: Complex64, z0: f64) -> Complex64 {
    (Complex64::new(1.0, 0.0) - g) / (Complex64::new(1.0, 0.0) + g) / z0
}

fn header(options: &SweepOptions, corner: &Corner, temp_c: f64, ie_a: f64) -> String {
    format!(
        "* sura sweep: {} x {} Nx={} at IE = {ie_a:.6e} A, VCB = {} V, {} Hz, corner {}, {temp_c} C\n{}.temp {temp_c}\n",
        options.units,
        options.device,
        options.nx,
        options.vcb_v,
        options.freq_hz,
        corner.name,
        corner.lib_lines_without_temp(),
    )
}

// The unit: emitter fed by a DC current source and AC-grounded, base at 0 V DC,
// collector at VCB. Chokes and blocks are ideal 1 H and 1 F, because this is a
// bench, not a block.
const DUT: &str = "\
vcb cc 0 dc {vcb}
lcc cc c 1
ie e 0 dc {ie}
ce e 0 1
lbb 0 b 1
";

fn dut(options: &SweepOptions, ie_a: f64) -> String {
    let mut s = DUT.replace("{vcb}", &format!("{}", options.vcb_v)).replace("{ie}", &format!("{ie_a:.9e}"));
    // Separate instances, not m=, so that the parallel-units study sees the noise
    // of each device.
    for k in 1..=options.units {
        s += &format!("X{k} c b e 0 npn13G2 Nx={}\n", options.nx);
    }
    s
}

/// The sp deck: operating point, S and ngspice's noise parameters.
pub fn sp_deck(options: &SweepOptions, corner: &Corner, temp_c: f64, ie_a: f64) -> String {
    let f = options.freq_hz;
    format!(
        "{}{}cbb b p1 1\nccc c p2 1\nv1 p1 0 dc 0 ac 1 portnum 1 z0 {Z0_OHM}\nv2 p2 0 dc 0 ac 0 portnum 2 z0 {Z0_OHM}\n\
.control
op
let ic_a = -i(vcb)
print ic_a
sp lin 1 {f} {f} 1
let s11_re = real(S_1_1)
let s11_im = imag(S_1_1)
let s12_re = real(S_1_2)
let s12_im = imag(S_1_2)
let s21_re = real(S_2_1)
let s21_im = imag(S_2_1)
let s22_re = real(S_2_2)
let s22_im = imag(S_2_2)
let sopt_re = real(SOpt)
let sopt_im = imag(SOpt)
let rn_sp = real(Rn)
let nfmin_sp = real(NFmin)
print s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
print sopt_re sopt_im rn_sp nfmin_sp
.endc
.end
",
        header(options, corner, temp_c, ie_a),
        dut(options, ie_a)
    )
}

pub fn parse_sp(values: &Values) -> Result<SpPoint> {
    let c = |re: &str, im: &str| -> Result<Complex64> { Ok(Complex64::new(values.get(re)?, values.get(im)?)) };
    let sopt = c("sopt_re", "sopt_im")?;
    Ok(SpPoint {
        ic_a: values.get("ic_a")?,
        s: [[c("s11_re", "s11_im")?, c("s12_re", "s12_im")?], [c("s21_re", "s21_im")?, c("s22_re", "s22_im")?]],
        nfmin_t_db: values.get("nfmin_sp")?,
        rn_t_ohm: values.get("rn_sp")?,
        yopt_s: y_from_gamma(sopt, Z0_OHM),
    })
}

// Series L and C that give the reactance x at angular frequency w, exactly
fn series_lc(x: f64, w: f64) -> (f64, f64) {
    if x >= 0.0 {
        let c = 1.0;
        ((x + 1.0 / (w * c)) / w, c)
    } else {
        let l = 1e-15;
        (l, 1.0 / (w * (w * l - x)))
    }
}

/// The noise deck: `.noise` at each source admittance, output across a
/// noiseless 50 ohm load.
pub fn noise_deck(options: &SweepOptions, corner: &Corner, temp_c: f64, ie_a: f64, ys: &[Complex64]) -> String {
    let f = options.freq_hz;
    let w = 2.0 * PI * f;
    let mut s = header(options, corner, temp_c, ie_a);
    s += &dut(options, ie_a);
    // cs also blocks DC. A second block in series would leave a node with no DC
    // path, and ngspice would then fall back to a transient op with the unit off.
    s += "ccc c p2 1\nrl p2 0 50 noisy=0\nvs s0 0 dc 0 ac 1\nrs s0 s1 50 noisy=0\nls s1 s2 1n\ncs s2 b 1p\n";
    s += ".control\n";
    for (i, y) in ys.iter().enumerate() {
        let z = 1.0 / y;
        let (l, c) = series_lc(z.im, w);
        s += &format!(
            "alter rs = {:.12e}\nalter ls = {l:.12e}\nalter cs = {c:.12e}\nnoise v(p2) vs lin 1 {f} {f}\nlet inoise_{i} = inoise_spectrum\nprint inoise_{i}\n",
            z.re
        );
    }
    s += ".endc\n.end\n";
    s
}

pub fn parse_noise(values: &Values, ys: &[Complex64]) -> Result<Vec<(Complex64, f64)>> {
    ys.iter()
        .enumerate()
        .map(|(i, y)| {
            let rs = (1.0 / y).re;
            let f = noise::f_from_input_noise(values.get(&format!("inoise_{i}"))?, rs)?;
            Ok((*y, f))
        })
        .collect()
}

pub fn point_of(options: &SweepOptions, sp: &SpPoint, noise_figures: &[(Complex64, f64)]) -> Result<Point> {
    let fit = noise::lane_fit(noise_figures)?;
    let p: &NoiseParams = &fit.params;
    let yopt = Complex64::new(p.gopt_s, p.bopt_s);
    let ga = noise::available_gain(sp.s, yopt, Z0_OHM)?;
    let measure = noise::noise_measure(p.fmin, ga)?;
    let ic_ma = sp.ic_a * 1e3;
    Ok(Point {
        jc_ma_um2: ic_ma / options.area_um2(),
        ic_ma,
        fmin_db: noise::db(p.fmin),
        rn_ohm: p.rn_ohm,
        gopt_s: p.gopt_s,
        bopt_s: p.bopt_s,
        ga_db: noise::db(ga),
        measure_db: noise::db(measure),
        cond: fit.cond,
        s11_re: sp.s[0][0].re,
        s11_im: sp.s[0][0].im,
        s12_re: sp.s[0][1].re,
        s12_im: sp.s[0][1].im,
        s21_re: sp.s[1][0].re,
        s21_im: sp.s[1][0].im,
        s22_re: sp.s[1][1].re,
        s22_im: sp.s[1][1].im,
    })
}

fn folder(options: &SweepOptions, i: usize, kind: &str) -> PathBuf {
    options.run_dir.join(format!("point_{i:02}_{kind}"))
}

pub struct Sweep {
    pub file: SweepFile,
    /// ngspice's own figures at each point, in grid order.
    pub sp: Vec<SpPoint>,
}

pub fn run(options: &SweepOptions) -> Result<Sweep> {
    if options.points < 2 {
        bail!("points = {}: a grid needs at least 2", options.points);
    }
    let (a, b) = (options.jc_min_ma_um2, options.jc_max_ma_um2);
    if !(a.is_finite() && b.is_finite() && a > 0.0 && b > a) {
        bail!("jc range {a} to {b} mA/um^2: needs 0 < min < max");
    }
    check_jc("jc-max", b)?;
    run_at(options, &options.grid())
}

/// The sweep at given collector current densities (mA/um^2 of all units'
/// drawn emitter), in that order.
pub fn run_at(options: &SweepOptions, grid: &[f64]) -> Result<Sweep> {
    options.validate()?;
    if grid.is_empty() {
        bail!("no current density: a sweep needs at least one");
    }
    for j in grid {
        check_jc("jc", *j)?;
    }
    let kit = Kit::open(&options.kit)?;
    let corners = spice::corners(&options.limits)?;
    let corner = corners
        .iter()
        .find(|c| c.name == options.corner)
        .ok_or_else(|| anyhow!("corner {:?} is not in {}", options.corner, options.limits.display()))?
        .clone();
    let temp_c = options.temp_c.unwrap_or(corner.temp_c);
    check_temp(temp_c).with_context(|| format!("corner {}", corner.name))?;
    let _lock = files::claim_run_folder(&options.run_dir, "sweep")?;

    // IE sets the bias, and jc is reported from the measured IC.
    let ie: Vec<f64> = grid.iter().map(|j| j * options.area_um2() * 1e-3).collect();

    // sp runs
    let sp_jobs: Vec<spice::Job> = ie
        .iter()
        .enumerate()
        .map(|(i, &ie_a)| spice::Job {
            folder: folder(options, i, "sp"),
            deck: sp_deck(options, &corner, temp_c, ie_a),
            seed: 1 + i as u64,
        })
        .collect();
    let sp: Vec<SpPoint> = spice::run_all(&kit, sp_jobs, options.workers, options.progress)
        .into_iter()
        .enumerate()
        .map(|(i, r)| r.and_then(|v| parse_sp(&v)).with_context(|| format!("sweep point {i}, sp run")))
        .collect::<Result<_>>()?;

    // Admittance sets about ngspice's Yopt. Its Yopt only places them, and the fit
    // never reads it.
    let mut ys_all = Vec::new();
    for (i, s) in sp.iter().enumerate() {
        let g = s.yopt_s.re;
        if !(g.is_finite() && g > 0.0) {
            bail!("sweep point {i}: ngspice's Gopt {g} S leaves no admittance circle with Gs > 0");
        }
        let stretch = (s.yopt_s.norm() / g).max(1.0);
        ys_all.push(noise::admittance_set_stretched(s.yopt_s, R_INNER * g, R_OUTER * g, PER_CIRCLE, stretch)?);
    }

    // noise runs
    let noise_jobs: Vec<spice::Job> = ie
        .iter()
        .enumerate()
        .map(|(i, &ie_a)| spice::Job {
            folder: folder(options, i, "noise"),
            deck: noise_deck(options, &corner, temp_c, ie_a, &ys_all[i]),
            seed: 1001 + i as u64,
        })
        .collect();
    let noise_runs = spice::run_all(&kit, noise_jobs, options.workers, options.progress);

    // Fitted points
    let mut points = Vec::new();
    for (i, r) in noise_runs.into_iter().enumerate() {
        let p = r
            .and_then(|v| parse_noise(&v, &ys_all[i]))
            .and_then(|noise_figures| point_of(options, &sp[i], &noise_figures))
            .with_context(|| format!("sweep point {i} (jc {:.4} mA/um^2)", grid[i]))?;
        points.push(p);
    }

    // The bias of least noise measure, not of least F, as the thesis (section
    // 5.2.1) and the lecture notes "Two-port Noise Parameters" (section "LNA
    // Design Procedure 1") choose it.
    let best = points[noise::index_of_least(&points.iter().map(|p| p.measure_db).collect::<Vec<_>>())?].clone();
    let least_f = points[noise::index_of_least(&points.iter().map(|p| p.fmin_db).collect::<Vec<_>>())?].clone();
    Ok(Sweep {
        file: SweepFile {
            kit: kit.name.clone(),
            device: options.device.clone(),
            nx: options.nx,
            units: options.units,
            vcb: options.vcb_v,
            freq: options.freq_hz,
            temp: temp_c,
            corner: corner.name.clone(),
            point: points,
            best,
            least_f,
        },
        sp,
    })
}

// FILES

pub fn table(file: &SweepFile) -> String {
    let mut s = format!(
        "{} Nx={} VCB={} V {} GHz {} C (corner {})\n{:>10} {:>8} {:>8} {:>8} {:>10} {:>10} {:>7} {:>7} {:>7}\n",
        file.device,
        file.nx,
        file.vcb,
        file.freq / 1e9,
        file.temp,
        file.corner,
        "jc mA/um2",
        "ic mA",
        "Fmin dB",
        "Rn ohm",
        "Gopt mS",
        "Bopt mS",
        "GA dB",
        "M dB",
        "cond"
    );
    let row = |p: &Point| {
        format!(
            "{:>10.4} {:>8.4} {:>8.4} {:>8.2} {:>10.4} {:>10.4} {:>7.2} {:>7.4} {:>7.1}",
            p.jc_ma_um2,
            p.ic_ma,
            p.fmin_db,
            p.rn_ohm,
            p.gopt_s * 1e3,
            p.bopt_s * 1e3,
            p.ga_db,
            p.measure_db,
            p.cond
        )
    };
    for p in &file.point {
        s += &row(p);
        s.push('\n');
    }
    s += &format!("least M: {}\nleast F: {}\n", row(&file.best), row(&file.least_f));
    s
}

/// Fails unless `out` can take a sweep: a new file, or an earlier sweep that
/// is replaced. A design record or any other file is left alone.
pub fn check_out(out: &Path) -> Result<()> {
    if out.is_file() {
        let text = std::fs::read_to_string(out).with_context(|| format!("cannot read {}", out.display()))?;
        if toml::from_str::<SweepFile>(&text).is_err() {
            let table = toml::from_str::<toml::Table>(&text).unwrap_or_default();
            if ["size", "layout", "net", "assumptions"].iter().any(|k| table.contains_key(*k)) {
                bail!("--out {} holds a design record, not a sweep: name another --out", out.display());
            }
            bail!("--out {} exists and is no sweep file: sura sweep replaces only an earlier sweep", out.display());
        }
    }
    files::check_writable(out)
}

pub fn write(path: &Path, file: &SweepFile) -> Result<()> {
    let text = format!(
        "# Written by `sura sweep` (src/sweep.rs). Noise parameters of one {} unit;\n# F referred to 290 K.\n{}",
        file.device,
        toml::to_string(file)?
    );
    files::write_whole(path, text.as_bytes())
}

/// `sura sweep`: the sweep, its table and the file.
pub fn command(options: &SweepOptions, out: &Path) -> Result<()> {
    let t = std::time::Instant::now();
    check_out(out)?;
    let r = run(options)?;
    write(out, &r.file)?;
    say(&table(&r.file))?;
    say(&format!(
        "wrote {}\ntime: {:.1} s with {} workers\n",
        out.display(),
        t.elapsed().as_secs_f64(),
        options.workers
    ))
}
