use crate::design::{BiasLayout, Mirror};
use crate::net::Subckt;
use anyhow::{bail, Result};
use std::collections::BTreeMap;

/// One slot of a row: a device of the netlist, or a tie that only the layout has.
#[derive(Debug, Clone, PartialEq)]
pub enum Item {
    Device(usize), // index into the subcircuit's instances
    Tap { kind: String, net: String },
}

#[derive(Debug, Clone, PartialEq)]
pub struct Slot {
    pub item: Item,
    pub mirrored: bool, // in y
}

#[derive(Debug, Clone, PartialEq)]
pub struct Row {
    pub name: String,
    pub slots: Vec<Slot>,
    pub gap: i64, // nm
}

pub const TAPS: [&str; 2] = ["ptap1", "ntap1"];

// A numbered series: PREFIX followed by digits only, in numeric order. A
// PREFIX that ends in '_' also takes the bare name, which a device split in
// one part keeps (XCD_VCAS_* is XCD_VCAS_1, XCD_VCAS_2, or XCD_VCAS alone).
pub(crate) fn series(cell: &Subckt, prefix: &str) -> Vec<(u64, usize)> {
    let mut found: Vec<(u64, usize)> = cell
        .insts
        .iter()
        .enumerate()
        .filter_map(|(i, inst)| {
            let rest = inst.name.strip_prefix(prefix)?;
            (!rest.is_empty() && rest.bytes().all(|c| c.is_ascii_digit())).then(|| (rest.parse().ok(), i))
        })
        .filter_map(|(k, i)| k.map(|k| (k, i)))
        .collect();
    if let Some(bare) = prefix.strip_suffix('_') {
        found.extend(cell.insts.iter().position(|d| d.name == bare).map(|i| (0, i)));
    }
    found.sort();
    found
}

/// Rows of the floorplan with every entry resolved against the netlist. Every
/// device must be placed exactly once, and every entry must name a device.
pub fn resolve(floor: &BiasLayout, cell: &Subckt) -> Result<Vec<Row>> {
    let nm = |um: f64| (um * 1000.0).round() as i64;
    let by_name: BTreeMap<&str, usize> = cell.insts.iter().enumerate().map(|(i, d)| (d.name.as_str(), i)).collect();
    let mut placed: BTreeMap<usize, String> = BTreeMap::new();
    let mut rows = vec![];
    for r in &floor.row {
        let mut items = vec![];
        for entry in &r.devices {
            let found: Vec<Item> = if let Some((kind, net)) = entry.split_once(':') {
                if !TAPS.contains(&kind) {
                    bail!("layout.bias.row {}: {entry:?} names no tie (the ties are {})", r.name, TAPS.join(", "));
                }
                if !cell.ports.iter().any(|p| p == net) {
                    bail!("layout.bias.row {}: {entry:?} ties to {net:?}, which is no port of {}", r.name, cell.name);
                }
                // A ptap1 ties the substrate, an ntap1 a PMOS well: the bulk pins in the netlist
                let bulk: Vec<&str> = cell
                    .insts
                    .iter()
                    .filter_map(|d| match (kind, d.cell.as_str()) {
                        ("ptap1", "sg13_hv_nmos") => d.nets.get(3),
                        ("ptap1", "rppd" | "rsil") => d.nets.get(2),
                        ("ntap1", "sg13_hv_pmos") => d.nets.get(3),
                        _ => None,
                    })
                    .map(|n| n.as_str())
                    .collect();
                if !bulk.contains(&net) {
                    let what = if kind == "ptap1" { "the substrate" } else { "a PMOS well" };
                    bail!("layout.bias.row {}: {entry:?} ties {net:?}, which is not {what} in {}", r.name, cell.name);
                }
                vec![Item::Tap { kind: kind.into(), net: net.into() }]
            } else if let Some(prefix) = entry.strip_suffix('*') {
                let s = series(cell, prefix);
                if prefix.is_empty() || s.is_empty() {
                    bail!("layout.bias.row {}: {entry:?} names no device of {}", r.name, cell.name);
                }
                s.into_iter().map(|(_, i)| Item::Device(i)).collect()
            } else {
                match by_name.get(entry.as_str()) {
                    Some(&i) => vec![Item::Device(i)],
                    None => bail!("layout.bias.row {}: {entry:?} names no device of {}", r.name, cell.name),
                }
            };
            for item in found {
                if let Item::Device(i) = item {
                    if let Some(first) = placed.insert(i, r.name.clone()) {
                        bail!(
                            "layout.bias: {} is placed twice, in row {first} and in row {}",
                            cell.insts[i].name,
                            r.name
                        );
                    }
                }
                items.push(item);
            }
        }
        let slots = items
            .into_iter()
            .enumerate()
            .map(|(k, item)| Slot {
                item,
                mirrored: match r.mirror {
                    Mirror::None => false,
                    Mirror::All => true,
                    Mirror::Alternate => k % 2 == 1,
                },
            })
            .collect();
        rows.push(Row { name: r.name.clone(), slots, gap: nm(r.gap_um.unwrap_or(floor.gap_um)) });
    }
    let missing: Vec<&str> =
        cell.insts.iter().enumerate().filter(|(i, _)| !placed.contains_key(i)).map(|(_, d)| d.name.as_str()).collect();
    if !missing.is_empty() {
        bail!("layout.bias places no row for {} of {}: {}", missing.len(), cell.name, missing.join(", "));
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::design::BiasRow;

    fn cell() -> Subckt {
        let mut s = Subckt::new("lna_bias", &["vdd", "vss"]);
        s.add("XR1", &["vdd", "a", "vss"], "rppd", &[]);
        s.add("XR2", &["a", "b", "vss"], "rppd", &[]);
        s.add("XR10", &["b", "vss", "vss"], "rppd", &[]);
        s.add("XM", &["vss", "a", "vdd", "vdd"], "sg13_hv_pmos", &[]);
        s
    }

    fn floor(rows: &[(&str, &[&str])]) -> BiasLayout {
        BiasLayout {
            leg_bends: 3,
            leg_dummies: 2,
            gap_um: 0.6,
            ring_width_um: 1.0,
            row: rows
                .iter()
                .map(|(name, d)| BiasRow {
                    name: name.to_string(),
                    devices: d.iter().map(|s| s.to_string()).collect(),
                    mirror: Mirror::Alternate,
                    gap_um: None,
                })
                .collect(),
        }
    }

    fn names(rows: &[Row], cell: &Subckt) -> Vec<String> {
        rows.iter()
            .flat_map(|r| &r.slots)
            .map(|s| match &s.item {
                Item::Device(i) => cell.insts[*i].name.clone(),
                Item::Tap { kind, net } => format!("{kind}:{net}"),
            })
            .collect()
    }

    #[test]
    fn a_series_comes_in_numeric_order_and_ties_stay() {
        let c = cell();
        let rows = resolve(&floor(&[("a", &["ptap1:vss", "XR*"]), ("b", &["XM"])]), &c).unwrap();
        assert_eq!(names(&rows, &c), ["ptap1:vss", "XR1", "XR2", "XR10", "XM"]);
        let mirrored: Vec<bool> = rows[0].slots.iter().map(|s| s.mirrored).collect();
        assert_eq!(mirrored, [false, true, false, true]);
        assert_eq!(rows[0].gap, 600);
    }

    #[test]
    fn a_series_ending_in_an_underscore_takes_the_bare_name() {
        let mut c = cell();
        c.insts[3].name = "XC".into();
        let rows = resolve(&floor(&[("a", &["XR*", "XC_*"])]), &c).unwrap();
        assert_eq!(names(&rows, &c), ["XR1", "XR2", "XR10", "XC"]);
    }

    #[test]
    fn a_device_left_out_fails() {
        let e = resolve(&floor(&[("a", &["XR*"])]), &cell()).unwrap_err().to_string();
        assert!(e.contains("no row for 1") && e.contains("XM"), "{e}");
    }

    #[test]
    fn an_entry_that_names_no_device_fails() {
        for extra in ["XQ9", "XQ*", "*", "nwell:vdd", "ntap1:vcc", "ptap1:vdd", "ntap1:vss"] {
            let e = resolve(&floor(&[("a", &["XR*", "XM", extra])]), &cell()).unwrap_err().to_string();
            assert!(e.contains(extra), "{extra}: {e}");
        }
    }

    #[test]
    fn a_device_placed_twice_fails() {
        let e = resolve(&floor(&[("a", &["XR*", "XM"]), ("b", &["XR2"])]), &cell()).unwrap_err().to_string();
        assert!(e.contains("XR2 is placed twice"), "{e}");
    }
}
