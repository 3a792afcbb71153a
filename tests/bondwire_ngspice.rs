use std::path::Path;
use std::process::Command;

use anyhow::{bail, Context, Result};
use sura::bondwire::{effective_inductance_nh, inductance_matrix_nh};

const FREQ_HZ: f64 = 1.4e9;
const LENGTH_MM: f64 = 1.0;
const PITCH_UM: f64 = 100.0;
const SELF_NH_PER_MM: f64 = 1.0;

// Coupled inductors in parallel on one AC source. ngspice splits the current between them as the
// branch equations ask, so it gives the exact effective inductance.
fn deck(n_wires: usize) -> Result<String> {
    let inductance = inductance_matrix_nh(n_wires, LENGTH_MM, PITCH_UM, SELF_NH_PER_MM)?;
    let mut s = format!(
        "* {n_wires} bond wires of {LENGTH_MM} mm at {PITCH_UM} um pitch, fed in parallel\n\
         vin a 0 dc 0 ac 1\n"
    );
    for (i, row) in inductance.iter().enumerate() {
        s += &format!("lw{i} a 0 {:.9e}\n", row[i] * 1e-9);
    }
    for i in 0..n_wires {
        for j in (i + 1)..n_wires {
            let k = inductance[i][j] / (inductance[i][i] * inductance[j][j]).sqrt();
            s += &format!("kw{i}_{j} lw{i} lw{j} {k:.12}\n");
        }
    }

    // A loop of inductors has no DC solution. The circuit is linear, so the AC run is made
    // without an operating point.
    s += &format!(
        ".option noopac\n\
         .control\n\
         ac lin 1 {FREQ_HZ:e} {FREQ_HZ:e}\n\
         let z = v(a) / (-i(vin))\n\
         let leff_nh = 1e9 * imag(z) / (2 * pi * {FREQ_HZ:e})\n\
         echo \"leff_nh = $&leff_nh\"\n\
         .endc\n\
         .end\n"
    );
    Ok(s)
}

fn run_ngspice(dir: &Path, deck_text: &str) -> Result<f64> {
    let deck_path = dir.join("wires.sp");
    std::fs::write(&deck_path, deck_text)?;

    // No kit is loaded. HOME is the run folder to keep a user .spiceinit out.
    let out = Command::new("ngspice")
        .arg("-b")
        .arg(&deck_path)
        .current_dir(dir)
        .env("OMP_NUM_THREADS", "1")
        .env("HOME", dir)
        .output()
        .context("ngspice did not start; it must be on PATH")?;
    let stdout = String::from_utf8_lossy(&out.stdout);
    let stderr = String::from_utf8_lossy(&out.stderr);
    if !out.status.success() {
        bail!("ngspice exited with {}\n{stdout}\n{stderr}", out.status);
    }
    if let Some(line) = stdout.lines().chain(stderr.lines()).find(|l| l.to_ascii_lowercase().contains("error")) {
        bail!("ngspice reported an error: {line}\n{stdout}\n{stderr}");
    }

    // Figure
    let line = stdout
        .lines()
        .find(|l| l.trim_start().starts_with("leff_nh ="))
        .with_context(|| format!("no `leff_nh = ` line in ngspice output\n{stdout}\n{stderr}"))?;
    let text = line.split('=').nth(1).unwrap_or("").trim();
    let value: f64 = text.parse().with_context(|| format!("leff_nh is not a number: {text:?}"))?;
    if !value.is_finite() {
        bail!("leff_nh is {value}");
    }
    Ok(value)
}

#[test]
fn bondwire_inductance_against_ngspice() {
    let dir = tempfile::tempdir().unwrap();

    // Two wires, exact by symmetry
    let spice_2 = run_ngspice(dir.path(), &deck(2).unwrap()).unwrap();
    let rust_2 = effective_inductance_nh(2, LENGTH_MM, PITCH_UM, SELF_NH_PER_MM).unwrap();
    let gap_2 = (rust_2 - spice_2) / spice_2;
    println!("two wires: ngspice {spice_2:.6} nH, sura::bondwire {rust_2:.6} nH, gap {:.4} %", 100.0 * gap_2);
    assert!(gap_2.abs() < 1e-5, "two wires differ by {:.4} %", 100.0 * gap_2);

    // Three wires at 100 um pitch must agree within 1 %. The outer wires carry more current in
    // ngspice's exact split, so the equal-current figure reads a little high.
    let spice_3 = run_ngspice(dir.path(), &deck(3).unwrap()).unwrap();
    let rust_3 = effective_inductance_nh(3, LENGTH_MM, PITCH_UM, SELF_NH_PER_MM).unwrap();
    let gap_3 = (rust_3 - spice_3) / spice_3;
    println!("three wires: ngspice {spice_3:.6} nH, sura::bondwire {rust_3:.6} nH, gap {:.3} %", 100.0 * gap_3);
    assert!(gap_3.abs() < 0.01, "three wires differ by {:.3} %", 100.0 * gap_3);
    assert!(gap_3 >= 0.0, "the equal-current figure must bound the exact one from above");

    // Naive L/3
    let naive_3 = SELF_NH_PER_MM * LENGTH_MM / 3.0;
    let naive_gap = (spice_3 - naive_3) / spice_3;
    println!("three wires counted as L/3: {naive_3:.6} nH, {:.1} % below ngspice", 100.0 * naive_gap);
    assert!(naive_gap > 0.30, "L/3 is only {:.1} % below ngspice", 100.0 * naive_gap);
}

#[test]
fn bondwire_ngspice_run_fails_on_a_bad_deck() {
    let dir = tempfile::tempdir().unwrap();
    // No printed line
    let silent = "* no figure\nr1 a 0 1\nv1 a 0 1\n.control\nop\n.endc\n.end\n";
    let err = run_ngspice(dir.path(), silent).unwrap_err().to_string();
    assert!(err.contains("no `leff_nh = ` line"), "{err}");

    // Figure not a number
    let nan = "* nan\nr1 a 0 1\nv1 a 0 1\n.control\nop\necho \"leff_nh = nan\"\n.endc\n.end\n";
    let err = run_ngspice(dir.path(), nan).unwrap_err().to_string();
    assert!(err.contains("leff_nh is"), "{err}");

    // Unknown cell, ngspice exits 1
    let broken = "* unknown cell\nx1 a 0 nosuchcell\nv1 a 0 1\n.control\nop\n.endc\n.end\n";
    let err = run_ngspice(dir.path(), broken).unwrap_err().to_string();
    assert!(err.contains("ngspice exited with"), "{err}");
}
