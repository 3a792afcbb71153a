use std::path::{Path, PathBuf};

use anyhow::{Context, Result};
use serde::Deserialize;
use sura::noise;

const PAIRS: [&str; 3] = ["plain", "lower_figure_higher_measure", "equal"];

// The file gives its totals to 4 decimals
const TOTAL_TOLERANCE_DB: f64 = 1e-4;

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct File {
    pair: Vec<Pair>,
}

#[derive(Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Pair {
    name: String,
    a: Stage,
    b: Stage,
    lower_figure: Label,
    lower_measure: Label,
    total_ab_db: f64,
    total_ba_db: f64,
}

#[derive(Clone, Copy, Debug, Deserialize)]
#[serde(deny_unknown_fields)]
struct Stage {
    f_db: f64,
    ga_db: f64,
}

#[derive(Clone, Copy, Debug, Deserialize, PartialEq)]
#[serde(rename_all = "lowercase")]
enum Label {
    A,
    B,
    Neither,
}

impl Stage {
    fn linear(&self) -> (f64, f64) {
        (10f64.powf(self.f_db / 10.0), 10f64.powf(self.ga_db / 10.0))
    }
}

fn path(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases").join(name)
}

fn read(name: &str) -> Result<File> {
    let path = path(name);
    let text = std::fs::read_to_string(&path).with_context(|| format!("cannot read Friis cases {}", path.display()))?;
    toml::from_str(&text).with_context(|| format!("Friis cases {} are garbled", path.display()))
}

fn measure(stage: (f64, f64)) -> f64 {
    noise::noise_measure(stage.0, stage.1).unwrap()
}

fn total(stages: [(f64, f64); 2]) -> f64 {
    noise::friis_cascade(&stages).unwrap()
}

/// The two stages with the one of least key first; the first listed of equal ones.
fn lead_first(stages: [(f64, f64); 2], key: impl Fn((f64, f64)) -> f64) -> [(f64, f64); 2] {
    let lead = noise::index_of_least(&stages.map(key)).unwrap();
    [stages[lead], stages[1 - lead]]
}

/// The stage of least key, as the file labels it.
fn label_of_least(a: (f64, f64), b: (f64, f64), key: impl Fn((f64, f64)) -> f64) -> Label {
    let (key_a, key_b) = (key(a), key(b));
    if key_a < key_b {
        Label::A
    } else if key_b < key_a {
        Label::B
    } else {
        Label::Neither
    }
}

#[test]
fn stage_of_lower_noise_measure_leads() {
    let file = read("friis.toml").unwrap_or_else(|e| panic!("{e:#}"));
    let names: Vec<&str> = file.pair.iter().map(|p| p.name.as_str()).collect();
    assert_eq!(names, PAIRS, "pairs in friis.toml");

    for pair in &file.pair {
        let name = &pair.name;
        let (a, b) = (pair.a.linear(), pair.b.linear());
        let (total_ab, total_ba) = (total([a, b]), total([b, a]));
        println!(
            "{name}: M_A {:.5}, M_B {:.5}; A then B {:.4} dB, B then A {:.4} dB",
            measure(a),
            measure(b),
            noise::db(total_ab),
            noise::db(total_ba)
        );

        // Totals of the file
        for (got, want, order) in [(total_ab, pair.total_ab_db, "A then B"), (total_ba, pair.total_ba_db, "B then A")] {
            assert!(
                (noise::db(got) - want).abs() <= TOTAL_TOLERANCE_DB,
                "{name}: {order} {:.5} dB, file says {want} dB",
                noise::db(got)
            );
        }
        assert_eq!(label_of_least(a, b, |s| s.0), pair.lower_figure, "{name}: stage of lower F");
        assert_eq!(label_of_least(a, b, measure), pair.lower_measure, "{name}: stage of lower M");

        // Order by M, then by F, from either listing
        for listing in [[a, b], [b, a]] {
            let by_measure = lead_first(listing, measure);
            let by_figure = lead_first(listing, |s| s.0);
            let reversed = [by_measure[1], by_measure[0]];
            if pair.lower_measure == Label::Neither {
                assert!(
                    ((total(by_measure) - total(reversed)) / total(reversed)).abs() <= 1e-12,
                    "{name}: equal stages give {} and {}",
                    total(by_measure),
                    total(reversed)
                );
                continue;
            }
            assert!(
                total(by_measure) < total(reversed),
                "{name}: lower M first gives {}, the other order {}",
                total(by_measure),
                total(reversed)
            );
            if pair.lower_figure != pair.lower_measure {
                assert!(
                    total(by_figure) > total(by_measure),
                    "{name}: lower F first gives {}, no worse than lower M first {}",
                    total(by_figure),
                    total(by_measure)
                );
            }
        }
    }

    // The pair that orders by F wrongly must be there
    assert!(file.pair.iter().any(|p| p.lower_figure != p.lower_measure));
}

#[test]
fn garbled_or_missing_friis_file_fails() {
    match read("friis_garbled.toml") {
        Ok(file) => panic!("friis_garbled.toml read as {file:?}; it must fail"),
        Err(e) => {
            let message = format!("{e:#}");
            assert!(message.contains("friis_garbled.toml") && message.contains("invalid type"), "{message}");
        }
    }
    let message = format!("{:#}", read("no_such_friis.toml").unwrap_err());
    assert!(message.contains("no_such_friis.toml"), "{message}");
}
