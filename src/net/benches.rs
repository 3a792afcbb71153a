use super::bias::lna_bias;
use super::core::{lna_core, npn_array};
use super::netlist::{Probes, Subckt};
use super::{header, PORTS};
use crate::design::{Circuit, Design, CODE_MAX};
use crate::spice::Corner;
use anyhow::{anyhow, bail, Result};
use std::fmt::Write as _;

// FIGURES THE BENCHES PRINT

pub const IDD_MA: &str = "idd_ma";
pub const VCE_MAX_V: &str = "vce_max_v";
pub const VCE_MIN_V: &str = "vce_min_v";
pub const VCE_Q1_V: &str = "vce_q1_v";
pub const VCE_Q2_V: &str = "vce_q2_v";
pub const VCE_REF_V: &str = "vce_ref_v";
pub const TRIM_CODE: &str = "trim_code";
pub const MOS_VGS_MAX_V: &str = "mos_vgs_max_v";
pub const MOS_VGD_MAX_V: &str = "mos_vgd_max_v";
pub const MOS_VDS_MAX_V: &str = "mos_vds_max_v";
pub const IDD_CODE0_MA: &str = "idd_code0_ma";
pub const IDD_CODE15_MA: &str = "idd_code15_ma";
pub const MONOTONIC: &str = "monotonic";
pub const DNL_MAX_LSB: &str = "dnl_max_lsb";
pub const NF_MAX_DB: &str = "nf_max_db";
pub const S11_MAX_DB: &str = "s11_max_db";
pub const S21_MIN_DB: &str = "s21_min_db";
pub const NF290_DB: &str = "nf290_db"; // the sp bench's NF over the band, not printed
pub const K_MIN: &str = "k_min";
pub const MU_MIN: &str = "mu_min";
pub const IC_Q1_A: &str = "ic_q1_a"; // mirror deck
pub const IC_REF_A: &str = "ic_ref_a";
pub const IREF_A: &str = "iref_a";

// APPLICATION CIRCUIT

// Every pad has its bond wire (series L and R) and its capacitance to the
// chip's vss, and the emitter wires are coupled. With `ports` the .sp ports
// sit on the board side of LB and of the rf_out wire, and without them 50 ohm
// to ground.
fn app_circuit(d: &Design, n: &Circuit, ports: bool) -> Result<String> {
    let a = d.assumptions()?;

    let (wires, len, pitch) = (n.le_wires as usize, n.le_length_mm, n.le_pitch_um);
    let pad = format!("{}f", a.pad_ff);
    let wire = |n_wires: u32| -> Result<(f64, f64)> {
        Ok((a.wire_nh(n_wires)?, a.wire_ohm_per_mm * a.wire_mm / n_wires as f64))
    };

    let mut s = String::new();
    let _ = writeln!(s, "* Application circuit, off chip: the specification's stated assumptions from lna.toml");
    let _ = writeln!(
        s,
        "* [assumptions]: bond wires of {} nH/mm and {} ohm/mm, {} fF pads, LB {} nH at Q {} ({} Hz).",
        a.wire_nh_per_mm, a.wire_ohm_per_mm, a.pad_ff, n.lb_nh, a.lb_q, a.lb_q_freq_hz
    );

    // Supply and ground pads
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

    // Emitter wires, coupled
    let inductance = crate::bondwire::inductance_matrix_nh(wires, len, pitch, a.wire_nh_per_mm)?;
    let r_e = a.wire_ohm_per_mm * len;
    for i in 0..wires {
        let _ = writeln!(s, "le{i} 0 we{i} {:.6}n\nre{i} we{i} emit {r_e:.6}", inductance[i][i]);
    }
    for i in 0..wires {
        for j in (i + 1)..wires {
            let k = inductance[i][j] / (inductance[i][i] * inductance[j][j]).sqrt();
            let _ = writeln!(s, "ke{i}_{j} le{i} le{j} {k:.6}");
        }
    }
    let _ = writeln!(s, "cp_emit emit vss {pad}");

    // Trim bits from the board
    let (lw, rw) = wire(1)?;
    for k in 0..4 {
        let _ = writeln!(s, "vt{k} t{k}_b 0 {{vdd*b{k}}}\nlw_t{k} t{k}_b w_t{k} {lw:.6}n\nrw_t{k} w_t{k} t{k} {rw:.6}\ncp_t{k} t{k} vss {pad}");
    }

    // Ports, LB and signal pads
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
    let _ = writeln!(s, "Xdut {} lna_core", PORTS.join(" "));
    Ok(s)
}

fn bench_head(d: &Design, n: &Circuit, title: &str, what: &str, ports: bool) -> Result<String> {
    Ok(format!(
        "* {title}\n{}* {what}\n* signoff supplies the models, temperature and {{vdd}}.\n{}",
        header("sura net lna.toml"),
        app_circuit(d, n, ports)?
    ))
}

// BENCHES

fn bits_of(code: u32) -> String {
    format!(".param b0 = {} b1 = {} b2 = {} b3 = {}\n", code & 1, (code >> 1) & 1, (code >> 2) & 1, (code >> 3) & 1)
}

// The code in force, read as logic levels at the chip's trim pins after an op,
// so that a run that sets b0..b3 (or a corner's params) prints its own code.
// It is one expression because a vector made before an alterparam and reset
// is not seen in the next op's plot.
fn trim_code_figure() -> String {
    format!("let {TRIM_CODE} = (v(t0) gt v(vdd_b) / 2) + 2 * (v(t1) gt v(vdd_b) / 2) + 4 * (v(t2) gt v(vdd_b) / 2) + 8 * (v(t3) gt v(vdd_b) / 2)\n")
}

/// dc: supply current and the VCE of every active HBT at the nominal code.
pub fn dc_bench(d: &Design, n: &Circuit) -> Result<String> {
    let mut s = bench_head(
        d,
        n,
        "dc bench of lna_core",
        "idd over every branch; VCE of Q1, Q2 and Qref; the trim code.",
        false,
    )?;
    s += &bits_of(n.code_nominal);
    let trim = trim_code_figure();
    let _ = write!(
        s,
        ".control
op
let {IDD_MA} = -i(vvdd) * 1e3
* Every unit of an array shares its nodes in the schematic: one VCE an array.
let vce = vector(3)
let vce[0] = v(xdut.q1c) - v(emit)
let vce[1] = v(xdut.outc) - v(xdut.q1c)
let vce[2] = v(xdut.vb) - v(vss)
let {VCE_Q1_V} = vce[0]
let {VCE_Q2_V} = vce[1]
let {VCE_REF_V} = vce[2]
let {VCE_MAX_V} = vecmax(vce)
let {VCE_MIN_V} = vecmin(vce)
{trim}print {IDD_MA} {VCE_MAX_V} {VCE_MIN_V} {TRIM_CODE} {VCE_Q1_V} {VCE_Q2_V} {VCE_REF_V}
.endc
.end
"
    );
    Ok(s)
}

/// The figures of the dac bench from the vector idd of the 16 codes, in code
/// order: monotonic (1 when every step rises) and the largest |DNL| in LSB,
/// the LSB being the end-point step (idd[15] - idd[0]) / 15.
pub fn dac_figures() -> String {
    format!(
        "let step = idd[1,15] - idd[0,14]
let lsb = (idd[15] - idd[0]) / 15
let dnl = abs(step / lsb - 1)
let {DNL_MAX_LSB} = vecmax(dnl)
let {MONOTONIC} = vecmin(step) gt 0
print {MONOTONIC} {DNL_MAX_LSB}
"
    )
}

/// A .control loop over the 16 trim codes: each sets b0..b3, resets and runs an
/// op, then `body` with the code in the vector code.
pub fn code_loop(body: &str) -> String {
    format!(
        "let code = 0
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
{body}  let code = code + 1
end
"
    )
}

/// dac: all 16 codes, the supply current at each.
pub fn dac_bench(d: &Design, n: &Circuit) -> Result<String> {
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
        let (t, tb, leg) = (format!("v(t{k})"), format!("v(xdut.xbias.tb{k})"), format!("v(xdut.xbias.leg{k})"));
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
    let codes = code_loop(&format!("  let idd[code] = -i(vvdd) * 1e3\n{mos}"));
    s += &format!(
        ".control
let idd = vector(16)
let mos_vgs = vector(192)
let mos_vgd = vector(192)
let mos_vds = vector(192)
{codes}* Largest terminal voltages of any DAC MOS over all codes; sg13_hv is rated
* VGS <= 3.3 V (process specification, sections 2.4 and 2.5).
let {MOS_VGS_MAX_V} = vecmax(mos_vgs)
let {MOS_VGD_MAX_V} = vecmax(mos_vgd)
let {MOS_VDS_MAX_V} = vecmax(mos_vds)
print {MOS_VGS_MAX_V} {MOS_VGD_MAX_V} {MOS_VDS_MAX_V}
let {IDD_CODE0_MA} = idd[0]
let {IDD_CODE15_MA} = idd[15]
print {IDD_CODE0_MA} {IDD_CODE15_MA}
"
    );
    s += &dac_figures();
    s += ".endc\n.end\n";
    Ok(s)
}

/// The sp bench's figures from S_1_1, S_2_1 and NF over the band, and the
/// circuit temperature in kelvin in the variable tkel. NF is referred to 290 K.
pub fn sp_figures() -> String {
    // tkel is a variable, not a vector, because a vector set before the sp
    // analysis is not seen in the sp plot, where a node of the same name would
    // read its AC voltage instead.
    format!(
        "let s11_db = real(db(S_1_1))
let s21_db = real(db(S_2_1))
let {S11_MAX_DB} = vecmax(s11_db)
let {S21_MIN_DB} = vecmin(s21_db)
* ngspice's nf is in dB and referred to the circuit temperature T:
* F290 = 1 + (F_T - 1) T / 290 K.
let f_t = 10^(real(NF) / 10)
let f290 = 1 + (f_t - 1) * $tkel / 290
let {NF290_DB} = real(10 * log10(f290))
let {NF_MAX_DB} = vecmax({NF290_DB})
print {NF_MAX_DB} {S11_MAX_DB} {S21_MIN_DB}
"
    )
}

/// sp: NF, S11 and S21 from 1.2 to 1.6 GHz in 10 MHz steps at the nominal code.
pub fn sp_bench(d: &Design, n: &Circuit) -> Result<String> {
    let mut s = bench_head(
        d,
        n,
        "sp bench of lna_core",
        "NF (referred to 290 K), S11 and S21 from 1.2 to 1.6 GHz, 10 MHz steps.",
        true,
    )?;
    s += &bits_of(n.code_nominal);
    s += "* The circuit temperature, for the NF reference.\nbtemp tnode 0 v = temper\nrtemp tnode 0 1g\n";
    let (trim, figures) = (trim_code_figure(), sp_figures());
    let _ = write!(
        s,
        ".control\nop\nlet tk = v(tnode) + 273.15\nset tkel = $&tk\n{trim}print {TRIM_CODE}\nsp lin 41 1.2e9 1.6e9 1\n{figures}.endc\n.end\n"
    );
    Ok(s)
}

/// K and mu from vectors s11, s12, s21, s22 (the stab bench copies S into them):
/// K = (1 - |S11|^2 - |S22|^2 + |D|^2) / (2 |S12 S21|), D = S11 S22 - S12 S21;
/// mu = (1 - |S11|^2) / (|S22 - D conj(S11)| + |S12 S21|).
pub fn stab_figures() -> String {
    format!(
        "let dd = s11 * s22 - s12 * s21
let k = (1 - mag(s11)^2 - mag(s22)^2 + mag(dd)^2) / (2 * mag(s12 * s21))
let s11c = real(s11) - j(imag(s11))
let mu = (1 - mag(s11)^2) / (mag(s22 - dd * s11c) + mag(s12 * s21))
let {K_MIN} = vecmin(real(k))
let {MU_MIN} = vecmin(real(mu))
print {K_MIN} {MU_MIN}
"
    )
}

/// stab: K and mu from 0.1 to 20 GHz, 200 points a decade, every bond wire in.
pub fn stab_bench(d: &Design, n: &Circuit) -> Result<String> {
    let mut s = bench_head(
        d,
        n,
        "stab bench of lna_core",
        "K and mu from 0.1 to 20 GHz, 200 points a decade, with every bond wire.",
        true,
    )?;
    s += &bits_of(n.code_nominal);
    let figures = stab_figures();
    let _ = write!(
        s,
        ".control\nsp dec 200 1e8 2e10\nlet s11 = S_1_1\nlet s12 = S_1_2\nlet s21 = S_2_1\nlet s22 = S_2_2\n{figures}.endc\n.end\n"
    );
    Ok(s)
}

// DECKS

pub const BENCHES: [&str; 4] = ["dc", "dac", "sp", "stab"]; // the benches `sura net` writes

pub fn bench(d: &Design, n: &Circuit, name: &str) -> Result<String> {
    match name {
        "dc" => dc_bench(d, n),
        "dac" => dac_bench(d, n),
        "sp" => sp_bench(d, n),
        "stab" => stab_bench(d, n),
        _ => bail!("no bench named {name:?}: the benches are {}", BENCHES.join(", ")),
    }
}

/// A bench that ngspice runs on its own at one corner: the corner's model
/// lines and temperature, the supply, the cells and the bench. `code` replaces
/// the nominal trim code.
pub fn deck(d: &Design, n: &Circuit, name: &str, corner: &Corner, code: Option<u32>) -> Result<String> {
    deck_with_core(d, n, name, corner, code, Probes::default())
}

fn deck_with_core(
    d: &Design,
    n: &Circuit,
    name: &str,
    corner: &Corner,
    code: Option<u32>,
    probes: Probes,
) -> Result<String> {
    deck_with_cells(d, n, name, corner, code, &lna_bias(d, n, probes)?, &lna_core(d, n, probes)?)
}

/// A bench at one corner as `deck` writes it, around the given lna_bias and lna_core.
pub(super) fn deck_with_cells(
    d: &Design,
    n: &Circuit,
    name: &str,
    corner: &Corner,
    code: Option<u32>,
    bias: &Subckt,
    core: &Subckt,
) -> Result<String> {
    let text = bench(d, n, name)?;

    // Other trim code
    let (title, body) = text.split_once('\n').ok_or_else(|| anyhow!("bench {name} has no title line"))?;
    let body = match code {
        None => body.to_string(),
        Some(c) if c > CODE_MAX => bail!("trim code {c}: a 4-bit code is 0 to {CODE_MAX}"),
        Some(_) if name == "dac" => bail!("the dac bench steps through every code: it takes no --code"),
        Some(c) => {
            let nominal = bits_of(n.code_nominal);
            if !body.contains(&nominal) {
                bail!("bench {name} does not set the nominal code");
            }
            body.replacen(&nominal, &bits_of(c), 1)
        }
    };

    Ok(format!(
        "{title} at corner {}\n{}.param vdd={}\n{}{}{}{body}",
        corner.name,
        corner.lib_lines(),
        corner.vdd,
        npn_array(d).spice(),
        bias.spice(),
        core.spice()
    ))
}

/// A deck that reads the mirror at one corner: I_C(Q1) from VPQ1, I_C(Qref)
/// from VPQREF, I_ref from VPREF, at the nominal code. For the tests.
pub fn mirror_deck(d: &Design, n: &Circuit, corner: &Corner) -> Result<String> {
    let dc = deck_with_core(d, n, "dc", corner, None, Probes { on: true })?;
    let harness = &dc[..dc.find(".control").ok_or_else(|| anyhow!("the dc bench has no .control block"))?];
    Ok(format!(
        "{harness}.control\nop\nlet {IC_Q1_A} = v.xdut.vpq1#branch\nlet {IC_REF_A} = v.xdut.vpqref#branch\nlet {IREF_A} = v.xdut.xbias.vpref#branch\nprint {IC_Q1_A} {IC_REF_A} {IREF_A}\n.endc\n.end\n"
    ))
}
