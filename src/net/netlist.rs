use anyhow::{bail, Result};
use std::collections::BTreeMap;
use std::fmt::Write as _;

/// Test-only probes: 0 V sources in series with Q1's collector, Qref's
/// collector and, in lna_bias, the reference current's path into vb, to read
/// I_C(Q1), I_C(Qref) and I_ref. Never in the signed-off schematic.
#[derive(Debug, Clone, Copy, Default)]
pub struct Probes {
    pub on: bool,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Inst {
    pub name: String,
    pub nets: Vec<String>,
    pub cell: String,
    pub params: Vec<(String, String)>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub insts: Vec<Inst>,
    pub note: Vec<String>, // comment lines above the subcircuit
}

impl Subckt {
    pub fn new(name: &str, ports: &[&str]) -> Subckt {
        Subckt { name: name.into(), ports: ports.iter().map(|p| p.to_string()).collect(), insts: vec![], note: vec![] }
    }

    pub fn add(&mut self, name: &str, nets: &[&str], cell: &str, params: &[(&str, String)]) {
        self.insts.push(Inst {
            name: name.into(),
            nets: nets.iter().map(|n| n.to_string()).collect(),
            cell: cell.into(),
            params: params.iter().map(|(k, v)| (k.to_string(), v.clone())).collect(),
        });
    }

    /// Pins on each net.
    pub fn net_pins(&self) -> BTreeMap<String, usize> {
        let mut pins = BTreeMap::new();
        for i in &self.insts {
            for n in &i.nets {
                *pins.entry(n.clone()).or_insert(0) += 1;
            }
        }
        pins
    }

    /// Every port is on some pin; every inner net is on two or more; names are
    /// unique.
    pub fn check(&self) -> Result<()> {
        let pins = self.net_pins();
        for p in &self.ports {
            if !pins.contains_key(p) {
                bail!("{}: port {p} is connected to nothing", self.name);
            }
        }
        for (n, k) in &pins {
            if *k < 2 && !self.ports.contains(n) {
                bail!("{}: net {n} has one pin only", self.name);
            }
        }
        let mut names: Vec<&str> = self.insts.iter().map(|i| i.name.as_str()).collect();
        names.sort();
        if let Some(w) = names.windows(2).find(|w| w[0] == w[1]) {
            bail!("{}: two instances named {}", self.name, w[0]);
        }
        Ok(())
    }

    pub fn spice(&self) -> String {
        let mut s = String::new();
        for n in &self.note {
            let _ = writeln!(s, "* {n}");
        }
        let _ = writeln!(s, ".subckt {} {}", self.name, self.ports.join(" "));
        for i in &self.insts {
            let mut line = format!("{} {} {}", i.name, i.nets.join(" "), i.cell);
            for (k, v) in &i.params {
                let _ = write!(line, " {k}={v}");
            }
            let _ = writeln!(s, "{line}");
        }
        let _ = writeln!(s, ".ends {}", self.name);
        s
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn a_dangling_net_or_an_open_port_fails() {
        let mut s = Subckt::new("x", &["a", "b"]);
        s.add("R1", &["a", "n1"], "r", &[]);
        s.add("R2", &["n1", "b"], "r", &[]);
        assert!(s.check().is_ok());

        let mut open = s.clone();
        open.ports.push("c".into());
        assert!(open.check().unwrap_err().to_string().contains("port c"));
        let mut dangling = s.clone();
        dangling.add("R3", &["a", "n2"], "r", &[]);
        assert!(dangling.check().unwrap_err().to_string().contains("net n2"));
        let mut twice = s.clone();
        twice.add("R1", &["a", "b"], "r", &[]);
        assert!(twice.check().unwrap_err().to_string().contains("two instances"));
    }
}
