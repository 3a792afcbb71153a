use std::path::{Path, PathBuf};
use sura::design::Design;
use sura::kit::Kit;
use sura::net;
use sura::spice;

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

// RECORDS AND RUNS

fn limits() -> PathBuf {
    Path::new(ROOT).join("signoff/lna.limits.toml")
}

fn design() -> Design {
    Design::load(&Path::new(ROOT).join("lna.toml")).unwrap()
}

/// Runs `sura net` on a copy of lna.toml into a fresh root.
fn net_into(record: &str) -> (tempfile::TempDir, Result<net::Written, String>) {
    net_into_with(record, &limits())
}

fn net_into_with(record: &str, limits: &Path) -> (tempfile::TempDir, Result<net::Written, String>) {
    let dir = tempfile::tempdir().unwrap();
    let rec = dir.path().join("lna.toml");
    std::fs::write(&rec, record).unwrap();
    let o = net::NetOptions {
        design: rec,
        root: dir.path().to_path_buf(),
        limits: limits.to_path_buf(),
        run_dir: dir.path().join("runs"),
    };
    let r = net::run(&o).map_err(|e| format!("{e:#}"));
    (dir, r)
}

// GENERATED FILES

#[test]
fn rerunning_net_reproduces_the_committed_files() {
    let record = std::fs::read_to_string(Path::new(ROOT).join("lna.toml")).unwrap();
    let (dir, r) = net_into(&record);
    r.unwrap();
    for f in
        ["cells/lna_core.spice", "cells/npn_array.spice", "cells/lna_bias.spice", "benches/dc.sp", "benches/dac.sp"]
    {
        let fresh = std::fs::read(dir.path().join(f)).unwrap();
        let committed = std::fs::read(Path::new(ROOT).join(f)).unwrap();
        assert!(fresh == committed, "{f} differs from what `sura net lna.toml` writes now");
    }

    // Record unchanged when it has [net]: [currents] measured again to the same figures
    assert_eq!(std::fs::read_to_string(dir.path().join("lna.toml")).unwrap(), record);
}

#[test]
fn every_port_is_connected_in_port_order() {
    let d = design();
    let core = net::lna_core(&d, d.net.as_ref().unwrap(), net::Probes::default()).unwrap();
    assert_eq!(core.ports, net::PORTS.iter().map(|p| p.to_string()).collect::<Vec<_>>());
    core.check().unwrap();
    let pins = core.net_pins();
    for p in net::PORTS {
        assert!(pins.get(p).copied().unwrap_or(0) >= 1, "port {p} unconnected");
    }

    let bias = net::lna_bias(&d, d.net.as_ref().unwrap(), net::Probes::default()).unwrap();
    assert_eq!(bias.ports, net::BIAS_PORTS.iter().map(|p| p.to_string()).collect::<Vec<_>>());
    bias.check().unwrap();

    // Kit devices only, no ideal element. The project's own subcircuits carry no
    // m= (ngspice can drop it), and no kit device in lna_bias has an m other than 1.
    let kit_cells = ["npn13G2", "rppd", "rsil", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos"];
    let own_cells = ["npn_array", "lna_bias"];
    for i in core.insts.iter().chain(&bias.insts) {
        let own = own_cells.contains(&i.cell.as_str());
        assert!(kit_cells.contains(&i.cell.as_str()) || own, "{} is a {}", i.name, i.cell);
        assert!(i.name.starts_with('X'), "{} is not a subcircuit instance", i.name);
        assert!(!own || i.params.is_empty(), "{} has parameters on the project's {}", i.name, i.cell);
        let m = i.params.iter().find(|(k, _)| k == "m").map(|(_, v)| v.as_str());
        assert!(m.is_none() || m == Some("1") || core.insts.contains(i), "{} has m = {m:?}", i.name);
    }
    assert!(bias.insts.iter().all(|i| i.cell != "npn13G2"), "the reference HBT stays in lna_core");
}

#[test]
fn the_generated_deck_parses_and_runs_in_ngspice() {
    let record = std::fs::read_to_string(Path::new(ROOT).join("lna.toml")).unwrap();
    let (dir, r) = net_into(&record);
    r.unwrap();
    let deck = std::fs::read_to_string(dir.path().join("build/net/lna_tb.spice")).unwrap();
    let kit = Kit::open("ihp-sg13g2").unwrap();
    let v = spice::run(&kit, &dir.path().join("tb"), &deck, 1).unwrap();
    let idd = v.get(net::IDD_MA).unwrap();
    assert!(idd > 1.0 && idd < 20.0, "idd {idd} mA");
    assert!(v.get(net::VCE_MIN_V).unwrap() > 0.0);
}

#[test]
fn a_garbled_record_or_a_negative_value_fails_clearly() {
    let record = std::fs::read_to_string(Path::new(ROOT).join("lna.toml")).unwrap();
    let (_d, r) = net_into(&record.replace("rb_ohm = ", "rb_ohm = -"));
    let e = r.err().expect("a negative rb_ohm passed");
    assert!(e.contains("net.rb_ohm = -"), "{e}");
    let (_d, r) = net_into(&record.replace("[net]", "[net"));
    let e = r.err().expect("a garbled record passed");
    assert!(e.contains("does not parse"), "{e}");
    let (_d, r) = net_into(&record.replace("code_nominal = 8", "code_nominal = 16"));
    assert!(r.err().unwrap().contains("code_nominal = 16"));
    let (_d, r) = net_into(&record.replace("rl_ohm = ", "rl_ohmz = "));
    assert!(r.is_err(), "an unknown key passed");
}

// DERIVATION

/// Where lna.toml has no [net], net derives it and writes only that section.
#[test]
fn net_derives_what_the_record_lacks() {
    let (before, rest) = around_net();
    let (dir, r) = net_into(&bare_record());
    assert!(r.unwrap().derived);
    let after = std::fs::read_to_string(dir.path().join("lna.toml")).unwrap();

    // The rest word for word, but for [currents], which every run measures again
    let currents = "\n# Written by `sura net` (src/net/currents.rs)";
    let rest = &rest[..rest.find(currents).expect("the committed record has [currents]")];
    assert!(after.starts_with(&before), "net changed what came before [net]");
    assert!(after.contains(rest.trim_end()), "net changed what came after [net]");
    assert_eq!(after.matches(currents).count(), 1, "one [currents] in the written record");

    let n = Design::parse(&after).unwrap().net.unwrap();
    // The stated rules: Rb = 50 ohm / 0.01, code 8, LSB 4 % of I_ref, no C_BE.
    assert_eq!((n.rb_ohm, n.code_nominal, n.cbe_pf), (5000.0, 8, 0.0));
    assert!((n.ilsb_ua / n.iref_ua - 0.04).abs() < 1e-3);
}

/// The committed record around its [net] and the comment block above it:
/// what comes before, and what comes after.
fn around_net() -> (String, String) {
    let record = std::fs::read_to_string(Path::new(ROOT).join("lna.toml")).unwrap();
    let i = record.find("\n# Written by `sura net`").expect("the committed record has a [net] from sura net");
    let t = record[i..].find("\n[net]\n").map(|k| i + k).expect("a [net] table after its comment");
    let k = record[t + 1..].find("\n[").map(|k| t + 1 + k).unwrap_or(record.len());
    let k = record[t + 1..k].find("\n#").map(|c| t + 1 + c).unwrap_or(k);
    (record[..i].to_string(), record[k..].to_string())
}

/// The committed record without [net] and its comment block.
fn bare_record() -> String {
    let (before, after) = around_net();
    let bare = format!("{before}{after}");
    assert!(!bare.contains("[net]"));
    bare
}

// REFUSALS

/// A run that finds ROOT/build/net held by another is refused before it
/// simulates: no run folder, no cell, no bench, the record as it was. The
/// lock is not released and retried here, because another test's child can
/// hold a copy of it between its fork and exec.
#[test]
fn net_refuses_an_output_folder_in_use_before_simulating() {
    let dir = tempfile::tempdir().unwrap();
    let out = dir.path().join("build/net");
    std::fs::create_dir_all(&out).unwrap();
    let held = std::fs::File::create(out.join("sura.lock")).unwrap();
    held.try_lock().unwrap();
    let rec = dir.path().join("lna.toml");
    let bare = bare_record();
    std::fs::write(&rec, &bare).unwrap();
    let o = net::NetOptions {
        design: rec.clone(),
        root: dir.path().to_path_buf(),
        limits: limits(),
        run_dir: dir.path().join("runs"),
    };
    let e = format!("{:#}", net::run(&o).err().expect("a run into a held output folder passed"));
    assert!(e.contains("is in use"), "{e}");
    assert!(!dir.path().join("runs").exists(), "the refused run simulated");
    assert!(!dir.path().join("cells").exists() && !dir.path().join("benches").exists());
    assert_eq!(std::fs::read_to_string(&rec).unwrap(), bare);
}

/// --run-dir may name the output folder itself (here through `.`): the run
/// holds it once, not twice against itself.
#[test]
fn a_run_dir_that_is_the_output_folder_is_claimed_once() {
    let dir = tempfile::tempdir().unwrap();
    let rec = dir.path().join("lna.toml");
    std::fs::write(&rec, bare_record()).unwrap();
    let o = net::NetOptions {
        design: rec,
        root: dir.path().to_path_buf(),
        limits: limits(),
        run_dir: dir.path().join("build/./net"),
    };
    let w = net::run(&o).unwrap();
    assert!(w.derived);
    assert!(dir.path().join("build/net/unit_op_0").is_dir(), "the unit's runs are not in the output folder");
}

/// `sura net RECORD` in a fresh folder (its --root and its cwd, so the default
/// run folder is build/net/runs there); the run, and the folder.
fn sura_net(text: &str, name: &str) -> (std::process::Output, tempfile::TempDir, PathBuf) {
    let dir = tempfile::tempdir().unwrap();
    let rec = dir.path().join(name);
    std::fs::write(&rec, text).unwrap();
    let lim = limits();
    let args =
        ["net", rec.to_str().unwrap(), "--root", dir.path().to_str().unwrap(), "--limits", lim.to_str().unwrap()];
    let o = std::process::Command::new(env!("CARGO_BIN_EXE_sura")).args(args).current_dir(dir.path()).output().unwrap();
    assert_eq!(std::fs::read_to_string(&rec).unwrap(), text, "a refused net run changed the record");
    (o, dir, rec)
}

/// A record without [net] whose [size] lacks a key the derivation needs is
/// refused before the unit's two runs, and the message names the record that
/// lacks it, not lna.toml.
#[test]
fn a_size_without_a_key_net_needs_is_refused_before_simulating() {
    let bare = bare_record();
    for key in ["ic_unit_ma", "le_wires", "le_length_mm", "le_pitch_um", "lb_nh"] {
        let line = bare
            .lines()
            .find(|l| l.starts_with(&format!("{key} = ")))
            .unwrap_or_else(|| panic!("no {key} in [size]"))
            .to_string();
        let text = bare.replacen(&format!("{line}\n"), "", 1);
        let (o, dir, rec) = sura_net(&text, "other.toml");
        let e = String::from_utf8_lossy(&o.stderr);
        assert!(!o.status.success(), "{key}: passed");
        assert!(e.contains(&format!("{} [size] has no {key}", rec.display())), "{key}: {e}");
        assert!(!e.contains("lna.toml"), "{key}: {e}");
        assert!(!dir.path().join("build").exists(), "{key}: the refused run simulated or claimed a folder");
    }
}

/// An ic_unit_ma that no unit carries is refused when the record is read,
/// before ngspice runs the unit.
#[test]
fn a_unit_current_out_of_range_is_refused_before_simulating() {
    let bare = bare_record();
    assert!(bare.contains("\nic_unit_ma = 0.70772\n"));
    // Nx = 10 stripes of 3.5 mA: 35 mA is the most, 35.001 just past it.
    for bad in ["-0.70772", "0", "nan", "1e6", "35.001", "-inf"] {
        let text = bare.replace("\nic_unit_ma = 0.70772\n", &format!("\nic_unit_ma = {bad}\n"));
        let (o, dir, _) = sura_net(&text, "lna.toml");
        let e = String::from_utf8_lossy(&o.stderr);
        assert!(!o.status.success() && e.contains("size.ic_unit_ma = "), "{bad}: {e}");
        assert!(!dir.path().join("build").exists(), "{bad}: the refused run simulated");
    }
}

// MIRROR

/// I_C(Q1) against k x I_C(Qref). Two effects remain when the drops match: a
/// 2-stripe reference against 10-stripe units (Ropt x Nx spreads 2.3 % in the
/// size study for the same reason), and the emitter wires' resistance, modelled
/// at its 1.4 GHz value of 0.15 ohm/mm, which Q1 sees and Qref does not
/// (24 mohm, 0.17 mV at 7 mA, 0.85 % of I_C at -40 C). Measured: 0.985 at fast,
/// 0.994 at typ. The tolerance is 2 %.
const MIRROR_TOL: f64 = 0.02;
/// I_C(Q1) against k x I_ref: the base currents of Q1 and Qref come out of
/// I_ref, because lna_core has no follower, about (m + 0.2) / (0.2 beta) of it
/// with a 2-stripe reference for 10-stripe units. Measured: 3.0 % at fast,
/// 6.0 % at typ, 12.9 % at slow, where beta is lowest. The trim restores the
/// bias; the tolerance is 15 %.
const BASE_SHARE_TOL: f64 = 0.15;

fn mirror_at(d: &Design, n: &sura::design::Circuit, corner: &spice::Corner, tag: &str) -> (f64, f64, f64) {
    let kit = Kit::open("ihp-sg13g2").unwrap();
    let dir = tempfile::tempdir().unwrap();
    let deck = net::mirror_deck(d, n, corner).unwrap();
    let v = spice::run(&kit, &dir.path().join(tag), &deck, 1).unwrap();
    (v.get(net::IC_Q1_A).unwrap(), v.get(net::IC_REF_A).unwrap(), v.get(net::IREF_A).unwrap())
}

/// Q1 carries k x I_C(Qref), k = m Nx / ref_nx, at typ, fast and slow, and again with
/// Rb doubled, because the two base-current drops match.
#[test]
fn the_mirror_holds_at_three_corners_and_with_rb_doubled() {
    let d = design();
    let n = d.net.clone().unwrap();
    let k = (d.size.m * d.size.nx) as f64 / n.ref_nx as f64;
    let mut doubled = n.clone();
    doubled.rb_ohm *= 2.0;
    for c in spice::corners(&limits()).unwrap() {
        for (tag, nn) in [("rb", &n), ("rb2", &doubled)] {
            let (ic1, icr, iref) = mirror_at(&d, nn, &c, tag);
            let ratio = ic1 / (k * icr);
            let share = 1.0 - ic1 / (k * iref);
            println!("{} {tag}: I_C(Q1) {:.4} mA, k x I_C(Qref) {:.4} mA, ratio {ratio:.5}; k x I_ref {:.4} mA, base share {:.4}", c.name, ic1 * 1e3, k * icr * 1e3, k * iref * 1e3, share);
            assert!((ratio - 1.0).abs() < MIRROR_TOL, "{} {tag}: I_C(Q1) / (k I_C(Qref)) = {ratio}", c.name);
            assert!(share > 0.0 && share < BASE_SHARE_TOL, "{} {tag}: base share {share}", c.name);
        }
    }
}

/// The same mirror with the drops left unmatched (Qref's base straight on vb)
/// misses by far more than the tolerance: the check can fail.
#[test]
fn an_unmatched_drop_breaks_the_mirror() {
    let d = design();
    let n = d.net.clone().unwrap();
    let k = (d.size.m * d.size.nx) as f64 / n.ref_nx as f64;
    let c = spice::corners(&limits()).unwrap().into_iter().find(|c| c.name == "typ").unwrap();
    let deck = net::mirror_deck(&d, &n, &c).unwrap();

    // XRBR chain shorted
    let (w, l) = net::rppd_geometry(n.rb_ohm).unwrap();
    let from = format!("rppd w={:.3}u l={:.3}u", w, (l * 200.0).round() / 200.0);
    let shorted: String = deck
        .lines()
        .map(|line| if line.starts_with("XRBR") { line.replace(&from, "rsil w=10u l=1u") } else { line.to_string() })
        .map(|l| l + "\n")
        .collect();
    assert_ne!(shorted, deck, "no XRBR line was changed");

    let kit = Kit::open("ihp-sg13g2").unwrap();
    let dir = tempfile::tempdir().unwrap();
    let v = spice::run(&kit, dir.path(), &shorted, 1).unwrap();
    let ratio = v.get(net::IC_Q1_A).unwrap() / (k * v.get(net::IC_REF_A).unwrap());
    println!("unmatched drop: ratio {ratio:.4}");
    assert!((ratio - 1.0).abs() > 3.0 * MIRROR_TOL, "ratio {ratio}");
}

// DAC FIGURES

/// The dac bench's figure lines on a made-up table of 16 values.
fn dac_figures(idd: &[f64; 16]) -> (f64, f64) {
    let kit = Kit::open("ihp-sg13g2").unwrap();
    let dir = tempfile::tempdir().unwrap();
    let mut deck =
        String::from("* dac figures on a made-up table\nr1 a 0 1\nv1 a 0 0\n.control\nop\nlet idd = vector(16)\n");
    for (i, v) in idd.iter().enumerate() {
        deck += &format!("let idd[{i}] = {v:.12e}\n");
    }
    deck += &net::dac_figures();
    deck += ".endc\n.end\n";
    let v = spice::run(&kit, dir.path(), &deck, 1).unwrap();
    (v.get(net::MONOTONIC).unwrap(), v.get(net::DNL_MAX_LSB).unwrap())
}

fn table(steps: &[f64; 15]) -> [f64; 16] {
    let mut t = [4.0; 16];
    for i in 0..15 {
        t[i + 1] = t[i] + steps[i];
    }
    t
}

#[test]
fn dac_figures_against_hand_calculations() {
    // Even steps
    let (mono, dnl) = dac_figures(&table(&[0.25; 15]));
    assert_eq!(mono, 1.0);
    assert!(dnl.abs() < 1e-9, "{dnl}");

    // One step reversed: steps of 0.25 but step 8 is -0.1. LSB = (14 x 0.25 - 0.1) / 15
    // = 0.226667; that step is -0.1 / 0.226667 - 1 = -1.441 LSB off: DNL 1.441.
    let mut s = [0.25; 15];
    s[7] = -0.1;
    let (mono, dnl) = dac_figures(&table(&s));
    assert_eq!(mono, 0.0);
    assert!((dnl - 1.441176).abs() < 1e-5, "{dnl}");

    // Just past and just inside 0.5 LSB: 14 steps of 1 and one of b. LSB = (14 + b) / 15;
    // the big step is off by 15 b / (14 + b) - 1, which is 0.51 at b = 21.14 / 13.49.
    for (target, order_first) in [(0.51, true), (0.51, false), (0.49, true), (0.49, false)] {
        let b = 14.0 * (1.0 + target) / (15.0 - (1.0 + target));
        let mut s = [1.0; 15];
        s[if order_first { 0 } else { 14 }] = b;
        let (mono, dnl) = dac_figures(&table(&s));
        assert_eq!(mono, 1.0);
        assert!((dnl - target).abs() < 1e-9, "target {target}, first {order_first}: {dnl}");
        assert_eq!(dnl > 0.5, target > 0.5);
    }

    // Unequal steps, both orders
    let mut a = [1.0; 15];
    a[2] = 1.3;
    a[11] = 0.8;
    let mut b = a;
    b.reverse();
    assert!((dac_figures(&table(&a)).1 - dac_figures(&table(&b)).1).abs() < 1e-12);
}

// DECKS

/// A bench of lna.toml at typ, run at `code` in place of its nominal code.
fn bench_at_code(bench: &str, code: u32) -> spice::Values {
    let d = design();
    let typ = spice::corners(&limits()).unwrap().into_iter().find(|c| c.name == "typ").unwrap();
    let deck = net::deck(&d, d.net.as_ref().unwrap(), bench, &typ, Some(code)).unwrap();
    let kit = Kit::open("ihp-sg13g2").unwrap();
    let dir = tempfile::tempdir().unwrap();
    spice::run(&kit, &dir.path().join(bench), &deck, 1).unwrap()
}

/// trim_inside is judged on the code the bench prints: that must be the code
/// the run set, not lna.toml's nominal code.
#[test]
fn the_benches_print_the_code_in_force() {
    let nominal = design().net.unwrap().code_nominal;
    for (bench, code) in [("dc", 5), ("dc", 10), ("sp", 3)] {
        assert_ne!(code, nominal);
        let v = bench_at_code(bench, code);
        assert_eq!(v.get(net::TRIM_CODE).unwrap(), code as f64, "{bench} at code {code}");
    }
    assert_eq!(bench_at_code("dc", nominal).get(net::TRIM_CODE).unwrap(), nominal as f64);
}

fn sura_deck(args: &[&str]) -> std::process::Output {
    std::process::Command::new(env!("CARGO_BIN_EXE_sura")).arg("deck").args(args).current_dir(ROOT).output().unwrap()
}

#[test]
fn deck_prints_a_bench_at_a_corner_with_its_models_and_cells() {
    let out = sura_deck(&["sp", "--corner", "slow"]);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let text = String::from_utf8(out.stdout).unwrap();
    let slow = spice::corners(&limits()).unwrap().into_iter().find(|c| c.name == "slow").unwrap();
    assert!(text.starts_with("* sp bench of lna_core at corner slow\n"), "{}", &text[..80]);
    assert!(text.contains(&slow.lib_lines()), "the slow corner's model lines");
    assert!(text.contains(&format!(".param vdd={}\n", slow.vdd)));
    assert!(text.contains(".subckt npn_array ") && text.contains(".subckt lna_core "));
    let bench = std::fs::read_to_string(Path::new(ROOT).join("benches/sp.sp")).unwrap();
    assert!(text.ends_with(bench.split_once('\n').unwrap().1), "the committed bench follows the cells");
}

#[test]
fn deck_refuses_what_it_cannot_build() {
    for (args, says) in [
        (&["noise"][..], "no bench named \"noise\""),
        (&["sp", "--corner", "nokit"][..], "no corner nokit"),
        (&["sp", "--code", "16"][..], "trim code 16"),
        (&["dac", "--code", "3"][..], "takes no --code"),
        (&["sp", "--design", "tests/cases/no_such_record.toml"][..], "no_such_record.toml"),
    ] {
        let out = sura_deck(args);
        let err = String::from_utf8_lossy(&out.stderr);
        assert!(!out.status.success() && err.contains(says), "{args:?}: {err}");
        assert!(out.stdout.is_empty(), "{args:?} printed a deck");
    }
    let dir = tempfile::tempdir().unwrap();
    let bare = dir.path().join("lna.toml");
    std::fs::write(&bare, bare_record()).unwrap();
    let out = sura_deck(&["dc", "--design", bare.to_str().unwrap()]);
    assert!(!out.status.success() && String::from_utf8_lossy(&out.stderr).contains("has no [net]"));
}

/// The run folder form gives the bench's figures; at code 5 the dc bench says 5.
#[test]
fn deck_runs_a_bench_and_prints_its_figures() {
    let dir = tempfile::tempdir().unwrap();
    let run = dir.path().join("dc");
    let out = sura_deck(&["dc", "--code", "5", "--run-dir", run.to_str().unwrap()]);
    assert!(out.status.success(), "{}", String::from_utf8_lossy(&out.stderr));
    let v = spice::Values::parse(&String::from_utf8(out.stdout).unwrap(), "sura deck");
    assert_eq!(v.get(net::TRIM_CODE).unwrap(), 5.0);
    let idd = v.get(net::IDD_MA).unwrap();
    assert!(idd > 1.0 && idd < 20.0, "idd {idd} mA");
    assert!(run.join("deck.sp").exists() && run.join("ngspice.log").exists());
}

// SUPPLY AND SOURCE

/// The specification with the supply of corner `name` set to `vdd`, written into `dir`.
fn limits_with_vdd(dir: &Path, name: &str, vdd: f64) -> PathBuf {
    let mut doc: toml_edit::DocumentMut = std::fs::read_to_string(limits()).unwrap().parse().unwrap();
    let corners = doc["corner"].as_array_of_tables_mut().unwrap();
    let corner = corners.iter_mut().find(|c| c["name"].as_str() == Some(name)).unwrap();
    corner["vdd"] = toml_edit::value(vdd);
    let path = dir.join(format!("{name}_{vdd}.toml"));
    std::fs::write(&path, doc.to_string()).unwrap();
    path
}

/// vcas and vb must lie below the least supply of all corners. The record's
/// vcas is 1.298 V: one corner at that supply is refused by net and deck, one
/// at 1.299 V passes.
#[test]
fn vcas_and_vb_lie_below_the_least_supply_of_the_corners() {
    let record = std::fs::read_to_string(Path::new(ROOT).join("lna.toml")).unwrap();
    assert!(record.contains("\nvcas_v = 1.298\n"));
    let dir = tempfile::tempdir().unwrap();
    let at = limits_with_vdd(dir.path(), "cold_mixed", 1.298);
    let (_d, r) = net_into_with(&record, &at);
    let e = r.err().expect("vcas at the supply passed");
    assert!(e.contains("net.vcas_v = 1.298 V") && e.contains("corners, 1.298 V"), "{e}");
    let out = sura_deck(&["dc", "--corner", "typ", "--limits", at.to_str().unwrap()]);
    assert!(!out.status.success() && String::from_utf8_lossy(&out.stderr).contains("net.vcas_v = 1.298 V"));

    // Just above
    let below = limits_with_vdd(dir.path(), "cold_mixed", 1.299);
    net_into_with(&record, &below).1.unwrap();
    assert!(sura_deck(&["dc", "--limits", below.to_str().unwrap()]).status.success());

    // vb at the supply
    let (_d, r) = net_into(&record.replace("\nvb_v = 0.82\n", "\nvb_v = 1.8\n"));
    assert!(r.err().expect("vb at the supply passed").contains("net.vb_v = 1.8 V"));
}

/// derive takes vdd from the typical corner and Rb from the source
/// resistance: typ at 2.0 V lifts vcas by 0.1 V, and 100 ohm doubles Rb.
#[test]
fn derive_follows_the_typical_supply_and_the_source_resistance() {
    let (a, r) = net_into(&bare_record());
    r.unwrap();
    let dir = tempfile::tempdir().unwrap();
    let typ = limits_with_vdd(dir.path(), "typ", 2.0);
    let bare = bare_record().replace("\nz0_ohm = 50.0\n", "\nz0_ohm = 100.0\n");
    assert_ne!(bare, bare_record());
    let (b, r) = net_into_with(&bare, &typ);
    r.unwrap();
    let read = |d: &tempfile::TempDir| Design::load(&d.path().join("lna.toml")).unwrap().net.unwrap();
    let (at_18, at_20) = (read(&a), read(&b));
    assert!((at_20.vcas_v - at_18.vcas_v - 0.1).abs() < 1.5e-3, "{} V, {} V", at_18.vcas_v, at_20.vcas_v);
    assert_eq!((at_18.rb_ohm, at_20.rb_ohm), (5000.0, 10000.0));
}

/// [size] placed its emitter wires at the pitch of [assumptions]: a pitch
/// moved since is refused before the unit's runs.
#[test]
fn a_size_at_another_wire_pitch_is_refused_before_simulating() {
    let bare = bare_record();
    let text = bare.replace("\nwire_pitch_um = 100.0 ", "\nwire_pitch_um = 120.0 ");
    assert_ne!(text, bare);
    let (o, dir, _) = sura_net(&text, "lna.toml");
    let e = String::from_utf8_lossy(&o.stderr);
    assert!(!o.status.success() && e.contains("le_pitch_um = 100 but [assumptions] wire_pitch_um = 120"), "{e}");
    assert!(!dir.path().join("build").exists(), "the refused run simulated");
}

// FIGURE NAMES

/// Each figure a bench prints is named in src/net/benches.rs alone, and each
/// corner's model files in src/spice.rs alone; other Rust and Python files
/// take them from there. Comment lines aside.
#[test]
fn each_figure_name_and_model_file_is_written_in_one_file() {
    let d = design();
    let n = d.net.as_ref().unwrap();
    let typ = spice::corners(&limits()).unwrap().into_iter().find(|c| c.name == "typ").unwrap();
    let mut texts: Vec<String> = net::BENCHES.iter().map(|b| net::bench(&d, n, b).unwrap()).collect();
    texts.push(net::mirror_deck(&d, n, &typ).unwrap());
    let names: std::collections::BTreeSet<String> = texts
        .iter()
        .flat_map(|t| t.lines())
        .filter_map(|l| l.strip_prefix("print "))
        .flat_map(|l| l.split_whitespace().map(String::from))
        .collect();
    assert!(names.contains(net::NF_MAX_DB) && names.len() >= 20, "{names:?}");

    // Rust and Python files
    let mut files = vec![];
    let mut folders = ["src", "tests", "studies"].map(|f| Path::new(ROOT).join(f)).to_vec();
    while let Some(folder) = folders.pop() {
        for entry in std::fs::read_dir(folder).unwrap() {
            let path = entry.unwrap().path();
            if path.is_dir() {
                folders.push(path);
            } else if path.extension().is_some_and(|e| e == "rs" || e == "py") {
                files.push(path);
            }
        }
    }

    // Whole names outside comment lines
    let word = |c: Option<char>| c.is_some_and(|c| c.is_ascii_alphanumeric() || c == '_');
    let mut found = vec![];
    for path in files.iter().filter(|p| !p.ends_with("src/net/benches.rs")) {
        let text = std::fs::read_to_string(path).unwrap();
        for line in text.lines().filter(|l| !l.trim_start().starts_with("//") && !l.trim_start().starts_with('#')) {
            for name in &names {
                let whole = line
                    .match_indices(name.as_str())
                    .any(|(i, _)| !word(line[..i].chars().next_back()) && !word(line[i + name.len()..].chars().next()));
                if whole {
                    found.push(format!("{}: {name}", path.display()));
                }
            }
        }
    }
    assert!(found.is_empty(), "bench figure names written outside src/net/benches.rs: {found:#?}");

    // Model files of the corners
    let model_files: std::collections::BTreeSet<String> = spice::corners(&limits())
        .unwrap()
        .iter()
        .flat_map(|c| {
            c.lib_lines()
                .split_whitespace()
                .filter(|w| w.starts_with("corner") && w.ends_with(".lib"))
                .map(String::from)
                .collect::<Vec<_>>()
        })
        .collect();
    assert!(model_files.len() >= 4, "{model_files:?}");
    let mut found = vec![];
    for path in files.iter().filter(|p| !p.ends_with("src/spice.rs")) {
        let text = std::fs::read_to_string(path).unwrap();
        for line in text.lines().filter(|l| !l.trim_start().starts_with("//") && !l.trim_start().starts_with('#')) {
            found.extend(
                model_files.iter().filter(|f| line.contains(f.as_str())).map(|f| format!("{}: {f}", path.display())),
            );
        }
    }
    assert!(found.is_empty(), "corner model files written outside src/spice.rs: {found:#?}");
}

/// The committed [currents] against a second run: the dc bench itself at the
/// recorded corner and code, and Kirchhoff at the supply.
#[test]
fn the_recorded_currents_match_the_dc_bench() {
    let d = design();
    let c = d.currents.as_ref().expect("the committed record has [currents]");
    let corner = spice::corners(&limits()).unwrap().into_iter().find(|k| k.name == c.corner).unwrap();
    let deck = net::deck(&d, d.net.as_ref().unwrap(), "dc", &corner, Some(c.code)).unwrap();
    let dir = tempfile::tempdir().unwrap();
    let v = spice::run(&Kit::open("ihp-sg13g2").unwrap(), &dir.path().join("dc"), &deck, 1).unwrap();
    let idd = v.get(net::IDD_MA).unwrap();
    assert!((idd - c.supply_ma).abs() < 1e-4, "dc bench {idd} mA against [currents] {} mA", c.supply_ma);

    // vdd feeds RL, lna_bias and the damped decoupling only
    let core = &c.lna_core;
    let into_vdd = core["XRL"][0] + core["XBIAS"][0] + core["XRD_VDD"][0];
    assert!((into_vdd - c.supply_ma).abs() < 1e-4, "{into_vdd} mA into vdd's terminals against {} mA", c.supply_ma);

    // Q2's emitter current is Q1's collector current
    assert!((core["XQ2"][2] + core["XQ1"][0]).abs() < 1e-4, "{:?} {:?}", core["XQ2"], core["XQ1"]);
}
