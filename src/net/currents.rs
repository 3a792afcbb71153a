use super::benches::{code_loop, deck_with_cells, IDD_MA};
use super::bias::lna_bias;
use super::core::{lna_core, npn_array};
use super::netlist::{Inst, Probes, Subckt};
use crate::design::{Circuit, Currents, Design, CODE_MAX};
use crate::kit::Kit;
use crate::spice::{self, Corner, Job};
use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::Path;

// AMMETERS

/// `cell` with a 0 V source in series with every terminal of every instance,
/// named VT_<INSTANCE>_<K> for the terminal's place K on the instance line.
/// The source's current is the current into that terminal.
pub fn with_ammeters(cell: &Subckt) -> Subckt {
    let mut s = Subckt { insts: vec![], ..cell.clone() };
    for i in &cell.insts {
        let mut nets = vec![];
        for (k, net) in i.nets.iter().enumerate() {
            let inner = format!("{net}__{}_{k}", i.name.to_lowercase());
            s.insts.push(Inst {
                name: ammeter(&i.name, k),
                nets: vec![net.clone(), inner.clone()],
                cell: "dc 0".into(),
                params: vec![],
            });
            nets.push(inner);
        }
        s.insts.push(Inst { nets, ..i.clone() });
    }
    s
}

fn ammeter(inst: &str, k: usize) -> String {
    format!("VT_{inst}_{k}")
}

// The ngspice vector of an ammeter, and the figure it is printed as
fn branch(path: &str, inst: &str, k: usize) -> String {
    format!("v.{path}.{}#branch", ammeter(inst, k).to_lowercase())
}

fn figure(cell: &str, inst: &str, k: usize) -> String {
    format!("i_{cell}_{}_{k}", inst.to_lowercase())
}

/// A fingerprint of the three schematics, so that currents measured on one
/// netlist are never taken for another (FNV-1a, 64 bits).
pub fn schematic_digest(d: &Design, n: &Circuit) -> Result<String> {
    let text = format!(
        "{}{}{}",
        npn_array(d).spice(),
        lna_bias(d, n, Probes::default())?.spice(),
        lna_core(d, n, Probes::default())?.spice()
    );
    let mut h: u64 = 0xcbf2_9ce4_8422_2325;
    for b in text.bytes() {
        h ^= b as u64;
        h = h.wrapping_mul(0x0100_0000_01b3);
    }
    Ok(format!("{h:016x}"))
}

// DECKS

// The dc bench at `corner` and `code` with every terminal of lna_core and
// lna_bias on an ammeter, up to its .control block
fn harness(d: &Design, n: &Circuit, corner: &Corner, code: u32) -> Result<String> {
    let bias = with_ammeters(&lna_bias(d, n, Probes::default())?);
    let core = with_ammeters(&lna_core(d, n, Probes::default())?);
    let text = deck_with_cells(d, n, "dc", corner, Some(code), &bias, &core)?;
    let end = text.find(".control").ok_or_else(|| anyhow!("the dc bench has no .control block"))?;
    Ok(text[..end].to_string())
}

/// Supply current at every code, printed as idd_code_0 .. idd_code_15 (mA).
pub fn code_deck(d: &Design, n: &Circuit, corner: &Corner) -> Result<String> {
    let mut s = harness(d, n, corner, 0)?;
    s += ".control\nlet idd = vector(16)\n";
    s += &code_loop("  let idd[code] = -i(vvdd) * 1e3\n");
    for k in 0..=CODE_MAX {
        let _ = writeln!(s, "let idd_code_{k} = idd[{k}]\nprint idd_code_{k}");
    }
    s += ".endc\n.end\n";
    Ok(s)
}

/// Every terminal current of lna_core's and lna_bias's instances at one code (mA).
pub fn terminal_deck(d: &Design, n: &Circuit, corner: &Corner, code: u32) -> Result<String> {
    let mut s = harness(d, n, corner, code)?;
    s += &format!(".control\nop\nlet {IDD_MA} = -i(vvdd) * 1e3\nprint {IDD_MA}\n");
    for (cell, path) in
        [(lna_core(d, n, Probes::default())?, "xdut"), (lna_bias(d, n, Probes::default())?, "xdut.xbias")]
    {
        for i in &cell.insts {
            for k in 0..i.nets.len() {
                let name = figure(&cell.name, &i.name, k);
                let _ = writeln!(s, "let {name} = {} * 1e3\nprint {name}", branch(path, &i.name, k));
            }
        }
    }
    s += ".endc\n.end\n";
    Ok(s)
}

// CHOICE

/// The (corner, code) of the largest supply current within `limit_ma`, from the
/// supply current of every code at each corner. Equal currents go to the
/// earlier corner and the lower code.
pub fn largest_within(idd: &[(String, Vec<f64>)], limit_ma: f64) -> Result<(usize, u32, f64)> {
    let mut best: Option<(usize, u32, f64)> = None;
    for (c, (_, codes)) in idd.iter().enumerate() {
        if codes.len() != (CODE_MAX + 1) as usize {
            bail!("corner {}: {} codes, not {}", idd[c].0, codes.len(), CODE_MAX + 1);
        }
        for (code, &v) in codes.iter().enumerate() {
            if !v.is_finite() || v <= 0.0 {
                bail!("corner {} code {code}: supply current {v} mA", idd[c].0);
            }
            if v <= limit_ma && best.is_none_or(|b| v > b.2) {
                best = Some((c, code as u32, v));
            }
        }
    }
    best.ok_or_else(|| anyhow!("no corner and code draws {limit_ma} mA or less: the idd row fails at every code"))
}

// MEASUREMENT

/// The terminal currents of the record's schematic at the corner and code of
/// the largest supply current within the idd row's limit.
pub fn measure(
    kit: &Kit,
    d: &Design,
    n: &Circuit,
    corners: &[Corner],
    limit_ma: f64,
    folder: &Path,
) -> Result<Currents> {
    // Supply current at every code, each corner in its own folder
    let jobs = corners
        .iter()
        .map(|c| Ok(Job { folder: folder.join(format!("currents_{}", c.name)), deck: code_deck(d, n, c)?, seed: 1 }))
        .collect::<Result<Vec<_>>>()?;
    let runs = spice::run_all(kit, jobs, corners.len(), false);
    let mut idd = vec![];
    for (c, run) in corners.iter().zip(runs) {
        let v = run.with_context(|| format!("supply current at every code, corner {}", c.name))?;
        let codes = (0..=CODE_MAX).map(|k| v.get(&format!("idd_code_{k}"))).collect::<Result<Vec<_>>>()?;
        idd.push((c.name.clone(), codes));
    }
    let (c, code, largest_ma) = largest_within(&idd, limit_ma)?;
    let corner = &corners[c];

    // Every terminal there
    let v = spice::run(kit, &folder.join("currents_terminals"), &terminal_deck(d, n, corner, code)?, 1)
        .with_context(|| format!("terminal currents at corner {} code {code}", corner.name))?;
    let measured = v.get(IDD_MA)?;
    if (measured - largest_ma).abs() > 1e-6 * largest_ma.max(1.0) {
        bail!("corner {} code {code}: {measured} mA with ammeters against {largest_ma} mA without", corner.name);
    }
    let read = |cell: &Subckt| -> Result<BTreeMap<String, Vec<f64>>> {
        cell.insts
            .iter()
            .map(|i| {
                let per = (0..i.nets.len()).map(|k| v.get(&figure(&cell.name, &i.name, k))).collect::<Result<_>>()?;
                Ok((i.name.clone(), per))
            })
            .collect()
    };
    let currents = Currents {
        run: format!(
            "sura net: op of the dc bench's circuit on the schematic at corner {}, code {code}, the largest supply current of {} corners x 16 codes within {limit_ma} mA",
            corner.name,
            corners.len()
        ),
        corner: corner.name.clone(),
        code,
        supply_ma: round(largest_ma),
        supply_limit_ma: limit_ma,
        schematic: schematic_digest(d, n)?,
        lna_core: round_all(read(&lna_core(d, n, Probes::default())?)?),
        lna_bias: round_all(read(&lna_bias(d, n, Probes::default())?)?),
    };
    currents.validate()?;
    Ok(currents)
}

// Six significant figures, and nothing under 1 nA, keep the record readable
fn round(v: f64) -> f64 {
    if v.abs() < 1e-6 {
        return 0.0;
    }
    let scale = 10f64.powi(5 - v.abs().log10().floor() as i32);
    (v * scale).round() / scale
}

fn round_all(m: BTreeMap<String, Vec<f64>>) -> BTreeMap<String, Vec<f64>> {
    m.into_iter().map(|(k, v)| (k, v.into_iter().map(round).collect())).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn table(rows: &[(&str, &[f64])]) -> Vec<(String, Vec<f64>)> {
        rows.iter()
            .map(|(c, v)| {
                let mut codes = vec![1.0; 16];
                codes[..v.len()].copy_from_slice(v);
                (c.to_string(), codes)
            })
            .collect()
    }

    #[test]
    fn the_largest_current_within_the_limit_is_chosen() {
        // Unequal values in both orders
        let a = table(&[("typ", &[5.0, 6.0]), ("hot_fast", &[7.0, 7.5])]);
        assert_eq!(largest_within(&a, 8.0).unwrap(), (1, 1, 7.5));
        let b = table(&[("hot_fast", &[7.5, 7.0]), ("typ", &[5.0, 6.0])]);
        assert_eq!(largest_within(&b, 8.0).unwrap(), (0, 0, 7.5));

        // Just past the limit is left out, exactly at it is kept
        let c = table(&[("typ", &[7.9, 8.000001, 8.0])]);
        assert_eq!(largest_within(&c, 8.0).unwrap(), (0, 2, 8.0));

        // A tie goes to the earlier corner and the lower code
        let d = table(&[("typ", &[6.0, 7.0, 7.0]), ("fast", &[7.0])]);
        assert_eq!(largest_within(&d, 8.0).unwrap(), (0, 1, 7.0));
    }

    #[test]
    fn no_code_within_the_limit_or_a_garbled_table_fails() {
        let over = vec![("typ".to_string(), vec![9.0; 16])];
        assert!(format!("{:#}", largest_within(&over, 8.0).unwrap_err()).contains("fails at every code"));
        let short = vec![("typ".to_string(), vec![5.0; 15])];
        assert!(format!("{:#}", largest_within(&short, 8.0).unwrap_err()).contains("15 codes"));
        let mut nan = vec![("typ".to_string(), vec![5.0; 16])];
        nan[0].1[3] = f64::NAN;
        assert!(format!("{:#}", largest_within(&nan, 8.0).unwrap_err()).contains("code 3"));
    }

    #[test]
    fn every_terminal_gets_its_own_ammeter() {
        let mut s = Subckt::new("x", &["a", "b"]);
        s.add("R1", &["a", "n1", "b"], "rppd", &[]);
        s.add("R2", &["n1", "b", "b"], "rppd", &[]);
        let p = with_ammeters(&s);
        assert_eq!(p.insts.len(), 2 + 6);
        assert!(p.check().is_ok(), "{}", p.spice());
        let r1 = p.insts.iter().find(|i| i.name == "R1").unwrap();
        assert_eq!(r1.nets, ["a__r1_0", "n1__r1_1", "b__r1_2"]);
        let v = p.insts.iter().find(|i| i.name == "VT_R2_0").unwrap();
        assert_eq!(
            (v.nets.as_slice(), v.cell.as_str()),
            (["n1".to_string(), "n1__r2_0".to_string()].as_slice(), "dc 0")
        );
    }
}
