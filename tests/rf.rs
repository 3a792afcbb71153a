use std::path::{Path, PathBuf};
use std::process::Command;
use sura::design::Design;
use sura::kit::Kit;
use sura::net;
use sura::spice::{self, Corner, Values};

const ROOT: &str = env!("CARGO_MANIFEST_DIR");

// DECKS

fn corner(name: &str) -> Corner {
    spice::corners(&Path::new(ROOT).join("signoff/lna.limits.toml"))
        .unwrap()
        .into_iter()
        .find(|c| c.name == name)
        .unwrap()
}

fn design() -> Design {
    Design::load(&Path::new(ROOT).join("lna.toml")).unwrap()
}

/// A bench of lna.toml as a whole deck at one corner.
fn whole_deck(bench: &str, c: &Corner) -> String {
    let d = design();
    net::deck(&d, d.net.as_ref().unwrap(), bench, c, None).unwrap()
}

/// The deck with its .control block replaced by `control`.
fn bench_deck(bench: &str, c: &Corner, control: &str) -> String {
    let deck = whole_deck(bench, c);
    format!("{}{control}", &deck[..deck.find(".control").expect("the bench has a .control block")])
}

/// The deck with `lines` at the end of its .control block.
fn bench_deck_adding(bench: &str, c: &Corner, lines: &str) -> String {
    let deck = whole_deck(bench, c);
    let end = deck.rfind(".endc\n").expect("the bench has a .control block");
    format!("{}{lines}{}", &deck[..end], &deck[end..])
}

fn run(deck: &str, dir: &Path) -> Values {
    let kit = Kit::open("ihp-sg13g2").unwrap();
    spice::run(&kit, dir, deck, 1).unwrap()
}

// STABILITY

/// The stab bench's figure lines on one two-port, worked by hand:
/// S11 = 0.5 + 0.2j, S22 = 0.3 - 0.1j, S12 = 0.05 + 0.01j, S21 = 3 + 1j.
/// |S11|^2 = 0.29, |S22|^2 = 0.10; S11 S22 = 0.17 + 0.01j, S12 S21 = 0.14 + 0.08j,
/// D = 0.03 - 0.07j, |D|^2 = 0.0058, |S12 S21| = sqrt(0.026) = 0.161245.
/// K = (1 - 0.29 - 0.10 + 0.0058) / (2 x 0.161245) = 1.909515.
/// S22 - D conj(S11) = 0.299 - 0.059j, magnitude 0.304766;
/// mu = 0.71 / (0.304766 + 0.161245) = 1.523570.
#[test]
fn stab_figures_against_a_hand_two_port() {
    let deck = |s21: &str| {
        format!(
            "* stab figures\nr1 a 0 1\nv1 a 0 0\n.control\nop\nlet s11 = 0.5 + j(0.2)\nlet s22 = 0.3 - j(0.1)\nlet s12 = 0.05 + j(0.01)\nlet s21 = {s21}\n{}.endc\n.end\n",
            net::stab_figures()
        )
    };
    let dir = tempfile::tempdir().unwrap();
    let v = run(&deck("3 + j(1)"), &dir.path().join("a"));
    assert!((v.get(net::K_MIN).unwrap() - 1.909515).abs() < 1e-5, "{:?}", v.get(net::K_MIN));
    assert!((v.get(net::MU_MIN).unwrap() - 1.523570).abs() < 1e-5, "{:?}", v.get(net::MU_MIN));

    // Just past the edge, S21 = 6 + 2j: S12 S21 = 0.28 + 0.16j, |S12 S21| = sqrt(0.104)
    // = 0.322490; D = -0.11 - 0.15j, |D|^2 = 0.0346; K = 0.6446 / 0.644981 = 0.99941;
    // mu works out at 0.99951. Both just under 1.
    let v = run(&deck("6 + j(2)"), &dir.path().join("b"));
    let (k, mu) = (v.get(net::K_MIN).unwrap(), v.get(net::MU_MIN).unwrap());
    assert!((k - 0.99941).abs() < 1e-5, "K {k}");
    assert!((mu - 0.99951).abs() < 1e-5, "mu {mu}");
}

fn python() -> PathBuf {
    let p = std::env::var_os("SURA_PYTHON")
        .map(PathBuf::from)
        .unwrap_or_else(|| Path::new(ROOT).join("build/venv/bin/python"));
    assert!(p.exists(), "{} is missing: run `make venv` (scikit-rf for the stab cross-check)", p.display());
    p
}

/// The stab bench at typ writes its S data to Touchstone; scikit-rf reads it
/// and gives K and mu. Touchstone from ngspice carries 7 significant digits,
/// so the two readings must agree to 1e-4 relative.
#[test]
fn stab_bench_against_scikit_rf() {
    let c = corner("typ");
    let z0 = design().assumptions.unwrap().z0_ohm;
    let dir = tempfile::tempdir().unwrap();
    let v = run(&bench_deck_adding("stab", &c, &format!("let Rbase = {z0}\nwrs2p stab.s2p\n")), dir.path());
    let s2p = dir.path().join("stab.s2p");
    let out = Command::new(python()).arg(Path::new(ROOT).join("tests/skrf_stab.py")).arg(&s2p).output().unwrap();
    assert!(out.status.success(), "scikit-rf: {}", String::from_utf8_lossy(&out.stderr));
    let text = String::from_utf8_lossy(&out.stdout).to_string();
    let sk = Values::parse(&text, "skrf_stab.py");
    for (name, own) in [(net::K_MIN, "least_k"), (net::MU_MIN, "least_mu")] {
        let (a, b) = (v.get(name).unwrap(), sk.get(own).unwrap());
        println!("{name}: ngspice {a:.7}, scikit-rf {b:.7}");
        assert!(((a - b) / b).abs() < 1e-4, "{name}: ngspice {a}, scikit-rf {b}");
    }

    // 200 points a decade
    assert!(sk.get("points").unwrap() >= 460.0);
}

// NOISE FIGURE

/// The sp bench's NF at 1.4 GHz, slow corner (85 C), against `.noise` with the
/// source resistance and the load noiseless, F = 1 + inoise^2 / (4 k T0 50 ohm),
/// T0 = 290 K. The two agree within 1 % of F - 1 once ngspice's F_T is referred
/// to 290 K; without that they differ by 1 - 290 / 358.15 = 19 %.
#[test]
fn nf_referred_to_290_k_against_noise_at_85_c() {
    let c = corner("slow");
    assert_eq!(c.temp_c, 85.0);
    let dir = tempfile::tempdir().unwrap();

    // Bench lines at 1.4 GHz
    let sp: String = bench_deck_adding(
        "sp",
        &c,
        &format!(
            "let f_t = real(10^(real(NF) / 10))\nlet f290 = real(10^({} / 10))\nlet tk_sp = $tkel\nprint f_t f290 tk_sp\n",
            net::NF290_DB
        ),
    )
    .lines()
    .map(|l| if l.starts_with("sp lin ") { "sp lin 1 1.4e9 1.4e9 1\n".to_string() } else { format!("{l}\n") })
    .collect();
    assert!(sp.contains("\nsp lin 1 1.4e9 1.4e9 1\n"), "the sp bench has no `sp lin` line");
    let v = run(&sp, &dir.path().join("sp"));
    let (f_t, f290) = (v.get("f_t").unwrap(), v.get("f290").unwrap());
    assert!((v.get("tk_sp").unwrap() - 358.15).abs() < 1e-6, "the bench's temperature {:?}", v.get("tk_sp"));

    // Noiseless source and load
    let z0 = design().assumptions.unwrap().z0_ohm;
    let deck = bench_deck(
        "sp",
        &c,
        ".control\nnoise v(p2) vs lin 1 1.4e9 1.4e9\nlet inoise = inoise_spectrum\nprint inoise\n.endc\n.end\n",
    )
    .replace(&format!("v1 p1 0 dc 0 ac 1 portnum 1 z0 {z0}"), &format!("vs s0 0 dc 0 ac 1\nrs s0 p1 {z0} noisy=0"))
    .replace(&format!("v2 p2 0 dc 0 ac 0 portnum 2 z0 {z0}"), &format!("rl2 p2 0 {z0} noisy=0"));
    assert!(
        deck.contains(&format!("rs s0 p1 {z0} noisy=0")) && deck.contains(&format!("rl2 p2 0 {z0} noisy=0")),
        "the ports were not replaced"
    );
    let n = run(&deck, &dir.path().join("noise"));

    // Both readings
    let f_noise = sura::noise::f_from_input_noise(n.get("inoise").unwrap(), z0).unwrap();
    let rel = (f290 - 1.0) / (f_noise - 1.0) - 1.0;
    let rel_t = (f_t - 1.0) / (f_noise - 1.0) - 1.0;
    println!(
        "85 C, 1.4 GHz: F290 - 1 {:.6} (sp, referred), {:.6} (.noise); F_T - 1 {:.6}: {:.2} % and {:.2} %",
        f290 - 1.0,
        f_noise - 1.0,
        f_t - 1.0,
        rel * 100.0,
        rel_t * 100.0
    );
    assert!(rel.abs() < 0.01, "F290 - 1 differs by {:.3} %", rel * 100.0);
    assert!((rel_t + 0.19).abs() < 0.02, "unconverted, F_T - 1 should read about 19 % low: {:.2} %", rel_t * 100.0);
}
