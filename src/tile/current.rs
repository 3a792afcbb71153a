use super::bias::BiasCell;
use super::core::{Attach, Body, CoreCell};
use super::geom::*;
use crate::design::{Currents, Design};
use anyhow::{anyhow, bail, Result};
use std::collections::{BTreeMap, BTreeSet};
use std::fmt::Write as _;

// LIMITS

// Process specification Rev. 1.2, section 2.15 (11 years at 105 C), mA
const M1_NARROW: (i64, f64) = (360, 0.36); // IMAXM1 up to 0.36 um
const M1_PER_UM: f64 = 1.0;
const MN_NARROW: (i64, f64) = (300, 0.6); // IMAXM2 to IMAXM5 up to 0.3 um
const MN_PER_UM: f64 = 2.0;
const TM1_PER_UM: f64 = 15.0;
const CONT_MA: f64 = 0.3;
const VIA_MA: f64 = 0.4; // Via1 to Via4
const TV1_MA: f64 = 1.4;

pub const NO_DC_MA: f64 = 1e-4; // a path under 0.1 uA carries no DC worth a line

/// The current a metal line of `width` nm may carry.
pub fn line_limit_ma(layer: Layer, width: i64) -> Result<f64> {
    let um = width as f64 / 1e3;
    Ok(match layer {
        M1 if width <= M1_NARROW.0 => M1_NARROW.1,
        M1 => M1_PER_UM * um,
        M2 | M3 | M4 | M5 if width <= MN_NARROW.0 => MN_NARROW.1,
        M2 | M3 | M4 | M5 => MN_PER_UM * um,
        TM1 => TM1_PER_UM * um,
        _ => bail!("no current limit for a line on layer {layer:?}"),
    })
}

/// The current `count` cuts of one layer may carry.
pub fn cut_limit_ma(layer: Layer, count: usize) -> Result<f64> {
    let each = match layer {
        CONT => CONT_MA,
        V1 | V2 | V3 | V4 => VIA_MA,
        TV1 => TV1_MA,
        _ => bail!("no current limit for a cut on layer {layer:?}"),
    };
    Ok(each * count as f64)
}

pub fn layer_name(layer: Layer) -> &'static str {
    match layer {
        CONT => "Cont",
        V1 => "Via1",
        V2 => "Via2",
        V3 => "Via3",
        V4 => "Via4",
        TV1 => "TopVia1",
        l => METALS.iter().find(|(m, _)| *m == l).map_or("?", |(_, n)| n),
    }
}

// PATHS

/// One DC path: a metal line at its narrowest or the cuts of one level.
#[derive(Debug, Clone, PartialEq)]
pub struct Path {
    pub cell: String,
    pub name: String, // the wire or strap
    pub at: String,   // where, for a path of lna_bias's wiring
    pub part: String, // "Metal3 9.50 um", "Via1 x 23"
    pub current_ma: f64,
    pub limit_ma: f64,
}

impl Path {
    fn line(cell: &str, name: &str, layer: Layer, width: i64, current_ma: f64) -> Result<Path> {
        Ok(Path {
            cell: cell.into(),
            name: name.into(),
            at: String::new(),
            part: format!("{} {:.2} um", layer_name(layer), width as f64 / 1e3),
            current_ma,
            limit_ma: line_limit_ma(layer, width)?,
        })
    }

    fn cuts(cell: &str, name: &str, layer: Layer, count: usize, current_ma: f64) -> Result<Path> {
        Ok(Path {
            cell: cell.into(),
            name: name.into(),
            at: String::new(),
            part: format!("{} x {count}", layer_name(layer)),
            current_ma,
            limit_ma: cut_limit_ma(layer, count)?,
        })
    }

    /// Share of the limit left, 1 for a path without current.
    pub fn margin(&self) -> f64 {
        1.0 - self.current_ma / self.limit_ma
    }
}

/// Fails naming every path over its limit.
pub fn judge(paths: &[Path]) -> Result<()> {
    let over: Vec<String> = paths
        .iter()
        .filter(|p| !(p.current_ma <= p.limit_ma))
        .map(|p| {
            let at = if p.at.is_empty() { String::new() } else { format!(" at {}", p.at) };
            format!("{} {}{at}: {} carries {:.4} mA, limit {:.3} mA", p.cell, p.name, p.part, p.current_ma, p.limit_ma)
        })
        .collect();
    if !over.is_empty() {
        bail!(
            "current check: {} of {} DC paths over the process specification's limit (section 2.15):\n  {}",
            over.len(),
            paths.len(),
            over.join("\n  ")
        );
    }
    Ok(())
}

/// The paths that carry DC, least margin first, and a count of the others.
/// Paths alike in all but their place (lna_bias's wiring) share a line.
pub fn table(paths: &[Path]) -> String {
    let mut lines: Vec<(&Path, usize)> = vec![];
    for p in paths.iter().filter(|p| p.current_ma >= NO_DC_MA) {
        match lines.iter_mut().find(|(q, _)| {
            (&q.cell, &q.name, &q.part, q.current_ma, q.limit_ma)
                == (&p.cell, &p.name, &p.part, p.current_ma, p.limit_ma)
        }) {
            Some(line) => line.1 += 1,
            None => lines.push((p, 1)),
        }
    }
    lines.sort_by(|a, b| a.0.margin().total_cmp(&b.0.margin()).then(a.0.name.cmp(&b.0.name)));
    let dc = paths.iter().filter(|p| p.current_ma >= NO_DC_MA).count();
    let mut s = format!(
        "current check at the currents of [currents]: {dc} DC paths, {} more without DC\n{:>9} {:>9} {:>7}  path\n",
        paths.len() - dc,
        "mA",
        "limit",
        "margin"
    );
    for (p, count) in lines {
        let times = if count > 1 { format!(" ({count} alike)") } else { String::new() };
        let _ = writeln!(
            s,
            "{:9.4} {:9.3} {:6.1}%  {} {}, {}{times}",
            p.current_ma,
            p.limit_ma,
            100.0 * p.margin(),
            p.cell,
            p.name,
            p.part
        );
    }
    s
}

// CURRENTS OF THE RECORD

/// The record's [currents], refused when missing or measured on another schematic.
pub fn currents_of(design: &Design) -> Result<&Currents> {
    let c = design
        .currents
        .as_ref()
        .ok_or_else(|| anyhow!("the record has no [currents] for the current check: `sura net` measures them"))?;
    let n = design.net.as_ref().ok_or_else(|| anyhow!("the record has no [net]"))?;
    n.check_size(&design.size)?;
    let now = crate::net::schematic_digest(design, n)?;
    if c.schematic != now {
        bail!(
            "[currents] were measured on another schematic ({} against {now} now): run `sura net` again",
            c.schematic
        );
    }

    // Every instance once, with a current for each terminal
    let probes = crate::net::Probes::default();
    for (cell, table) in [
        (crate::net::lna_core(design, n, probes)?, &c.lna_core),
        (crate::net::lna_bias(design, n, probes)?, &c.lna_bias),
    ] {
        for inst in &cell.insts {
            terminal_currents(table, &cell.name, &inst.name, inst.nets.len())?;
        }
        if let Some(extra) = table.keys().find(|k| !cell.insts.iter().any(|i| &i.name == *k)) {
            bail!("[currents.{}] has {extra}, which {} does not hold: run `sura net` again", cell.name, cell.name);
        }
    }
    Ok(c)
}

// Current into each terminal of one instance, as many as it has
fn terminal_currents<'a>(
    table: &'a BTreeMap<String, Vec<f64>>,
    cell: &str,
    inst: &str,
    count: usize,
) -> Result<&'a [f64]> {
    let v = table.get(inst).ok_or_else(|| anyhow!("[currents.{cell}] has no {inst}: run `sura net` again"))?;
    if v.len() != count {
        bail!("currents.{cell}.{inst} holds {} currents for {count} terminals", v.len());
    }
    Ok(v)
}

// LATERAL CURRENT IN A FED TERMINAL

/// The largest current along a bar that draws `current` evenly over its long
/// side and is fed over `spans` (each from, to along that side): a stretch at an
/// end carries all it draws, a stretch between two feeds half of it.
pub fn lateral_ma(current: f64, bar: (i64, i64), spans: &[(i64, i64)]) -> f64 {
    let length = (bar.1 - bar.0) as f64;
    if spans.is_empty() || length <= 0.0 {
        return current.abs();
    }
    let mut s: Vec<(i64, i64)> = spans.iter().map(|&(a, b)| (a.max(bar.0), b.min(bar.1))).collect();
    s.sort();
    let mut merged: Vec<(i64, i64)> = vec![];
    for (a, b) in s {
        match merged.last_mut() {
            Some(last) if a <= last.1 => last.1 = last.1.max(b),
            _ => merged.push((a, b)),
        }
    }
    let mut worst = (merged[0].0 - bar.0).max(bar.1 - merged.last().unwrap().1) as f64;
    for w in merged.windows(2) {
        worst = worst.max((w[1].0 - w[0].1) as f64 / 2.0);
    }
    current.abs() * worst.max(0.0) / length
}

// CORE

/// Every DC path of lna_core's wiring, the arrays' straps and the resistor
/// heads, at the record's currents (as currents_of has checked them).
pub fn core_paths(core: &CoreCell, currents: &Currents) -> Result<Vec<Path>> {
    const CELL: &str = "lna_core";
    let table = &currents.lna_core;

    // Current into the net at each terminal
    let mut into_net: BTreeMap<(usize, usize), f64> = BTreeMap::new();
    for (i, inst) in core.insts.iter().enumerate() {
        let nets = &core.subckt.insts[i].nets;
        let v = terminal_currents(table, CELL, &inst.name, nets.len())?;
        for t in 0..inst.terminals.len().min(nets.len()) {
            into_net.insert((i, t), -v[t]);
        }
    }

    // Each net's graph: terminals, wires and its pin
    #[derive(Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Debug)]
    enum Node {
        Term(usize, usize),
        Wire(usize),
        Pin,
    }
    let node_of = |a: Attach| match a {
        Attach::Terminal(i, t) => Node::Term(i, t),
        Attach::Wire(w) => Node::Wire(w),
        Attach::Edge => Node::Pin,
    };
    let mut nets: BTreeMap<&str, (BTreeSet<Node>, Vec<(Node, Node)>)> = BTreeMap::new();
    for (i, inst) in core.insts.iter().enumerate() {
        for (t, term) in inst.terminals.iter().enumerate() {
            nets.entry(term.net.as_str()).or_default().0.insert(Node::Term(i, t));
        }
    }
    for (w, d) in core.wires.iter().enumerate() {
        let entry = nets.entry(d.net.as_str()).or_default();
        entry.0.insert(Node::Wire(w));
        for e in d.ends {
            entry.0.insert(node_of(e));
            entry.1.push((Node::Wire(w), node_of(e)));
        }
    }
    let mut injection: BTreeMap<Node, f64> = BTreeMap::new();
    let mut positive: BTreeMap<&str, f64> = BTreeMap::new();
    for (net, (nodes, _)) in &nets {
        let sum: f64 = nodes.iter().map(|n| if let Node::Term(i, t) = n { into_net[&(*i, *t)] } else { 0.0 }).sum();
        let port = core.subckt.ports.iter().any(|p| p == net);
        if !port && sum.abs() > 1e-4 {
            bail!("the currents of net {net} add to {sum:.6} mA, and it has no pin: run `sura net` again");
        }
        let scale: f64 =
            nodes.iter().map(|n| if let Node::Term(i, t) = n { into_net[&(*i, *t)].abs() } else { 0.0 }).sum();
        positive.insert(net, (scale + sum.abs()) / 2.0);
    }
    for ((i, t), v) in &into_net {
        injection.insert(Node::Term(*i, *t), *v);
    }

    // Current through each wire: the flow between the parts of its net that the
    // wire alone joins. Where two of its ends meet again elsewhere, the net's
    // whole current bounds it.
    let mut through = vec![0.0; core.wires.len()];
    for (w, d) in core.wires.iter().enumerate() {
        let (nodes, edges) = &nets[d.net.as_str()];
        let me = Node::Wire(w);
        let mut part: BTreeMap<Node, usize> = BTreeMap::new();
        for &start in nodes.iter().filter(|n| **n != me) {
            if part.contains_key(&start) {
                continue;
            }
            let id = part.len();
            let mut stack = vec![start];
            part.insert(start, id);
            while let Some(n) = stack.pop() {
                for &(a, b) in edges {
                    for (x, y) in [(a, b), (b, a)] {
                        if x == n && y != me && !part.contains_key(&y) {
                            part.insert(y, id);
                            stack.push(y);
                        }
                    }
                }
            }
        }
        let pin_sum: f64 = -nodes.iter().filter_map(|n| injection.get(n)).sum::<f64>();
        let sum_of = |id: usize| -> f64 {
            part.iter()
                .filter(|(_, k)| **k == id)
                .map(|(n, _)| if *n == Node::Pin { pin_sum } else { injection.get(n).copied().unwrap_or(0.0) })
                .sum()
        };
        let attached: Vec<usize> = edges
            .iter()
            .filter_map(|&(a, b)| {
                if a == me {
                    Some(b)
                } else if b == me {
                    Some(a)
                } else {
                    None
                }
            })
            .map(|n| part[&n])
            .collect();
        let distinct: BTreeSet<usize> = attached.iter().copied().collect();
        through[w] = if distinct.len() < attached.len() {
            positive[d.net.as_str()]
        } else {
            distinct.iter().map(|&id| sum_of(id).abs()).sum::<f64>() / 2.0
        };
    }

    // Legs and stacks
    let mut paths = vec![];
    for (w, d) in core.wires.iter().enumerate() {
        let i = through[w];
        for (layer, width) in &d.legs {
            paths.push(Path::line(CELL, &d.what, *layer, *width, i)?);
        }
        for (at, cuts) in &d.stacks {
            for (layer, count) in cuts {
                paths.push(Path::cuts(CELL, &format!("{}, {at}", d.what), *layer, *count, i)?);
            }
        }
    }

    // Terminals fed over part of their length: resistor heads and the arrays' bars
    for (i, inst) in core.insts.iter().enumerate() {
        for (t, term) in inst.terminals.iter().enumerate() {
            let current = into_net.get(&(i, t)).copied().unwrap_or(0.0);
            if current.abs() < NO_DC_MA || term.rects.len() != 1 {
                continue;
            }
            let bar = term.rects[0];
            let along_x = bar.w() >= bar.h();
            let spans: Vec<(i64, i64)> = core
                .wires
                .iter()
                .enumerate()
                .filter(|(w, _)| through[*w] >= NO_DC_MA)
                .flat_map(|(_, d)| d.feeds.iter())
                .filter(|(fi, ft, _)| (*fi, *ft) == (i, t))
                .map(|(_, _, r)| if along_x { (r.x0, r.x1) } else { (r.y0, r.y1) })
                .collect();
            let (span, width) = if along_x { ((bar.x0, bar.x1), bar.h()) } else { ((bar.y0, bar.y1), bar.w()) };
            let name = format!("{}.{} along its length", inst.name, term.name);
            paths.push(Path::line(CELL, &name, term.layer, width, lateral_ma(current, span, &spans))?);
        }
    }

    // Contacts of every resistor head
    for (i, inst) in core.insts.iter().enumerate() {
        let Body::Device(k) = inst.body else { continue };
        let Some(leaf) = core.leaves[k].device.as_ref() else { continue };
        if leaf.kind != "rppd" && leaf.kind != "rsil" {
            continue;
        }
        paths.extend(head_contacts(CELL, &inst.name, leaf, |t| into_net.get(&(i, t)).copied().unwrap_or(0.0))?);
    }

    // Straps inside the arrays
    for (i, inst) in core.insts.iter().enumerate() {
        let Body::Macro(k) = inst.body else { continue };
        let Some((straps, units)) = &core.macros[k].array else { continue };
        let v = terminal_currents(table, CELL, &inst.name, core.subckt.insts[i].nets.len())?;
        let (collector, emitter) = (v[0].abs(), v[2].abs());
        let unit = collector / *units as f64;
        let unit_e = emitter / *units as f64;
        let name = |what: &str| format!("{} {what}", inst.name);
        paths.push(Path::cuts(CELL, &name("collector of a unit"), V1, straps.collector_cuts_per_unit, unit)?);
        paths.push(Path::line(CELL, &name("collector rail"), M2, straps.collector_rail, unit)?);
        for cut in [V2, V3] {
            paths.push(Path::cuts(CELL, &name("collector landing"), cut, straps.collector_landing_cuts, unit)?);
        }
        let spine = (straps.rows as f64 * unit).min(collector);
        paths.push(Path::line(CELL, &name("inner collector spine"), M4, straps.collector_spine, spine)?);
        for (cut, count) in [V2, V3, V4, TV1].into_iter().zip(straps.emitter_cuts_per_unit) {
            paths.push(Path::cuts(CELL, &name("emitter stack of a unit"), cut, count, unit_e)?);
        }
    }
    Ok(paths)
}

/// The square contacts that a contact shape stands for. The kit's resistor
/// heads are ContBars, for which section 2.15 gives no limit, so a bar counts as
/// the 0.16 um contacts that fit along it at the least pitch (Cnt.a, Cnt.b).
pub fn contacts_in(r: &Rect) -> usize {
    const SIZE: i64 = 160;
    const PITCH: i64 = 340;
    let length = r.w().max(r.h());
    if length < SIZE {
        return 0;
    }
    ((length - SIZE) / PITCH + 1) as usize
}

// Contacts under each terminal of a resistor leaf, at the terminal's current
fn head_contacts(
    cell: &str,
    inst: &str,
    leaf: &super::device::DeviceLeaf,
    current: impl Fn(usize) -> f64,
) -> Result<Vec<Path>> {
    let mut out = vec![];
    for (t, term) in leaf.terminals.iter().enumerate() {
        let i = current(t);
        if i.abs() < NO_DC_MA {
            continue;
        }
        let count: usize = leaf
            .shapes
            .iter()
            .filter(|(l, r)| *l == CONT && r.intersect(&term.rect).is_some())
            .map(|(_, r)| contacts_in(r))
            .sum();
        if count == 0 {
            bail!("{cell} {inst}: terminal {} carries {i:.3} mA and has no contact", term.name);
        }
        out.push(Path::cuts(cell, &format!("{inst}.{} head", term.name), CONT, count, i.abs())?);
    }
    Ok(out)
}

// BIAS

/// Every line and cut group of lna_bias's wiring, each at the whole current of
/// its net, and the contacts of its resistor heads.
pub fn bias_paths(bias: &BiasCell, currents: &Currents) -> Result<Vec<Path>> {
    const CELL: &str = "lna_bias";
    let table = &currents.lna_bias;

    // Each net's current: half the sum of what enters and leaves it, the pin's share included
    let mut flow: BTreeMap<&str, (f64, f64)> = BTreeMap::new();
    for inst in &bias.subckt.insts {
        let v = terminal_currents(table, CELL, &inst.name, inst.nets.len())?;
        for (net, i) in inst.nets.iter().zip(v) {
            let e = flow.entry(net.as_str()).or_default();
            e.0 += -i;
            e.1 += i.abs();
        }
    }
    let mut whole: BTreeMap<&str, f64> = BTreeMap::new();
    for (net, (sum, scale)) in &flow {
        let port = bias.subckt.ports.iter().any(|p| p == net);
        if !port && sum.abs() > 1e-4 {
            bail!("the currents of lna_bias net {net} add to {sum:.6} mA, and it has no pin: run `sura net` again");
        }
        whole.insert(net, (scale + sum.abs()) / 2.0);
    }
    let current = |net: &str| -> Result<f64> {
        if net.is_empty() {
            return Ok(0.0);
        }
        whole.get(net).copied().ok_or_else(|| anyhow!("lna_bias wiring on net {net}, which no device has"))
    };

    let mut paths = vec![];
    for (layer, r, net) in bias.shapes.iter().filter(|(l, _, _)| METALS.iter().any(|(m, _)| m == l)) {
        let mut p = Path::line(CELL, &format!("net {net}"), *layer, r.w().min(r.h()), current(net)?)?;
        p.at = format!("({:.2}, {:.2}) um", r.x0 as f64 / 1e3, r.y0 as f64 / 1e3);
        paths.push(p);
    }

    // Cuts of one net and layer within their own array's spacing form one group
    for cut in [V1, V2, V3, V4, TV1] {
        let reach = if cut == TV1 { 430 } else { 300 };
        let cuts: Vec<(&Rect, &str)> =
            bias.shapes.iter().filter(|(l, _, _)| *l == cut).map(|(_, r, n)| (r, n.as_str())).collect();
        let mut group: Vec<usize> = (0..cuts.len()).collect();
        fn root(g: &mut [usize], mut k: usize) -> usize {
            while g[k] != k {
                g[k] = g[g[k]];
                k = g[k];
            }
            k
        }
        for a in 0..cuts.len() {
            for b in a + 1..cuts.len() {
                if cuts[a].1 == cuts[b].1 && cuts[a].0.grow(reach).intersect(cuts[b].0).is_some() {
                    let (ra, rb) = (root(&mut group, a), root(&mut group, b));
                    group[ra] = rb;
                }
            }
        }
        let mut counts: BTreeMap<usize, (usize, &Rect, &str)> = BTreeMap::new();
        for k in 0..cuts.len() {
            let r = root(&mut group, k);
            counts.entry(r).or_insert((0, cuts[k].0, cuts[k].1)).0 += 1;
        }
        for (count, r, net) in counts.values() {
            let mut p = Path::cuts(CELL, &format!("net {net}"), cut, *count, current(net)?)?;
            p.at = format!("({:.2}, {:.2}) um", r.x0 as f64 / 1e3, r.y0 as f64 / 1e3);
            paths.push(p);
        }
    }

    // Resistor heads
    for p in &bias.placed {
        let leaf = bias.leaves[p.leaf].device.as_ref().ok_or_else(|| anyhow!("leaf of {} not drawn", p.name))?;
        if leaf.kind != "rppd" && leaf.kind != "rsil" {
            continue;
        }
        let Some(inst) = bias.subckt.insts.iter().find(|i| i.name == p.name) else { continue };
        let v = terminal_currents(table, CELL, &inst.name, inst.nets.len())?;
        let most = v.iter().fold(0.0f64, |a, b| a.max(b.abs()));
        paths.extend(head_contacts(CELL, &p.name, leaf, |_| most)?);
    }
    Ok(paths)
}

#[cfg(test)]
#[path = "current_tests.rs"]
mod tests;
