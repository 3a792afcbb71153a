use super::device::{terminals_of, DeviceLeaf, Terminal};
use super::floorplan::{self, Item};
use super::geom::*;
use super::route::{self, Branch};
use super::rules::*;
use crate::design::Design;
use crate::net::{lna_bias, Probes, Subckt};
use anyhow::{anyhow, bail, Result};
use std::collections::{BTreeMap, BTreeSet};

pub const BIAS_CELL: &str = "lna_bias";

// ROUTING, nm
const WIRE_W: i64 = 300; // Metal2 branches and Metal3 trunks
const TRACK_PITCH: i64 = 600;
const CLEAR: i64 = 600; // branch to branch in x, trunk end to trunk end
const CHANNEL_MARGIN: i64 = 900; // row edge to the nearest track
const CHANNEL_MIN: i64 = 2400;
const SPINE_W: i64 = 400; // Metal4
const SPINE_PITCH: i64 = 1000;
const RING_GAP: i64 = 1200; // ring to spines and rows
const PIN_H: i64 = 2000;
const TM1_BRANCH_W: i64 = 2000; // TM1.a 1.64 um
const M5_BRANCH_W: i64 = 1000;
const TV1_M5: i64 = 100; // TV1.c

const NWELL: Layer = Layer(31, 0);
const NBULAY: Layer = Layer(32, 0);
const TGO: Layer = Layer(44, 0);
const NBULAY_IN_NWELL: i64 = 1000; // the deck's nBuLay from NWell: shrunk 1.5 um, grown 0.5 um

/// The side of its device that a terminal's branch leaves by.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Side {
    Bottom,
    Top,
}

#[derive(Debug, Clone)]
pub struct Leaf {
    pub name: String, // cell name in the GDS
    pub script_args: Vec<String>,
    pub device: Option<DeviceLeaf>,
}

#[derive(Debug, Clone)]
pub struct Placed {
    pub name: String, // instance name, or the tie's kind:net and its place
    pub leaf: usize,
    pub row: usize,
    pub mirrored: bool,
    pub origin: (i64, i64),
    pub bbox: Rect,
    pub nets: Vec<String>, // by terminal, in the leaf's order
}

#[derive(Debug, Clone)]
pub struct Pin {
    pub name: String,
    pub rect: Rect, // Metal4
}

#[derive(Debug, Clone)]
pub struct BiasCell {
    pub subckt: Subckt,
    pub leaves: Vec<Leaf>,
    pub placed: Vec<Placed>,
    pub shapes: Vec<(Layer, Rect, String)>, // drawn in the top cell, with their net ("" for none)
    pub pins: Vec<Pin>,
    pub bbox: Rect,
}

// LEAVES

fn um_arg(value: &str) -> Result<f64> {
    let v = value.strip_suffix('u').unwrap_or(value);
    v.parse::<f64>().map_err(|_| anyhow!("{value:?} is no length in um"))
}

/// The leaf script arguments of one device of the netlist.
pub fn leaf_args(kind: &str, params: &[(String, String)]) -> Result<Vec<String>> {
    terminals_of(kind)?;
    let get = |k: &str| params.iter().find(|(n, _)| n == k).map(|(_, v)| v.as_str());
    if let Some(m) = get("m") {
        if m != "1" {
            bail!("{kind} with m = {m}: draw that many devices, each with m = 1");
        }
    }
    let mut args = vec![];
    for key in ["w", "l"] {
        let v = get(key).ok_or_else(|| anyhow!("{kind} has no {key}"))?;
        args.push(format!("{key}={}", um_arg(v)?));
    }
    for key in ["b", "ng"] {
        if let Some(v) = get(key) {
            let n: u32 = v.parse().map_err(|_| anyhow!("{kind} {key} = {v:?} is no whole number"))?;
            // The MOS leaves label one source and one drain strip only.
            if key == "ng" && n != 1 {
                bail!("{kind} with ng = {n}: the tiler joins the strips of one finger only");
            }
            args.push(format!("{key}={n}"));
        }
    }
    Ok(args)
}

pub fn leaf_name(kind: &str, args: &[String]) -> String {
    let mut name = kind.to_string();
    for a in args {
        name.push('_');
        name.push_str(&a.replace('=', "").replace('.', "p"));
    }
    name
}

const TAP_ARGS: [&str; 2] = ["w=1", "l=1"]; // a 1 um ntap1 keeps NBL.a

/// The leaves that the floorplan needs, and for each slot its leaf.
pub fn leaves_of(cell: &Subckt, rows: &[floorplan::Row]) -> Result<(Vec<Leaf>, Vec<Vec<usize>>)> {
    let mut leaves: Vec<Leaf> = vec![];
    let mut index: BTreeMap<String, usize> = BTreeMap::new();
    let mut of_slot = vec![];
    for r in rows {
        let mut row = vec![];
        for s in &r.slots {
            let (kind, args) = match &s.item {
                Item::Device(i) => {
                    let d = &cell.insts[*i];
                    let args = leaf_args(&d.cell, &d.params).map_err(|e| anyhow!("{}: {e}", d.name))?;
                    (d.cell.clone(), args)
                }
                Item::Tap { kind, .. } => (kind.clone(), TAP_ARGS.iter().map(|a| a.to_string()).collect()),
            };
            let name = leaf_name(&kind, &args);
            let k = *index.entry(name.clone()).or_insert_with(|| {
                leaves.push(Leaf { name: name.clone(), script_args: args, device: None });
                leaves.len() - 1
            });
            row.push(k);
        }
        of_slot.push(row);
    }
    Ok((leaves, of_slot))
}

pub fn kind_of(leaf_name: &str) -> &str {
    super::device::KINDS.iter().map(|(k, _)| *k).find(|k| leaf_name.starts_with(&format!("{k}_"))).unwrap_or("")
}

// GEOMETRY OF A PLACED LEAF

fn place_rect(r: &Rect, origin: (i64, i64), mirrored: bool) -> Rect {
    if mirrored {
        Rect::new(r.x0 + origin.0, origin.1 - r.y1, r.x1 + origin.0, origin.1 - r.y0)
    } else {
        r.shift(origin.0, origin.1)
    }
}

// The side a terminal's branch leaves by, before any mirror
fn side_in_leaf(leaf: &DeviceLeaf, t: &Terminal) -> Side {
    let centre = |r: &Rect| (r.y0 + r.y1) / 2;
    let mid = centre(&leaf.bbox);
    match leaf.kind.as_str() {
        "cap_cmim" | "ptap1" | "ntap1" => Side::Bottom,
        "sg13_hv_nmos" | "sg13_hv_pmos" => {
            let gate_up = centre(&leaf.terminal("G").rect) > mid;
            match (t.name == "G", gate_up) {
                (true, true) | (false, false) => Side::Top,
                _ => Side::Bottom,
            }
        }
        _ if centre(&t.rect) < mid => Side::Bottom,
        _ => Side::Top,
    }
}

// Where the branch starts, in the placed terminal
fn branch_start(kind: &str, terminal: &str, r: &Rect, side: Side) -> (i64, i64) {
    let (cx, cy) = r.centre();
    match (kind, terminal) {
        ("cap_cmim", "1") => (snap(r.x0 + r.w() / 4), if side == Side::Bottom { r.y0 + 1500 } else { r.y1 - 1500 }),
        ("cap_cmim", _) => (snap(r.x0 + 3 * r.w() / 4), if side == Side::Bottom { r.y0 + 500 } else { r.y1 - 500 }),
        _ if r.h() > 1000 => (cx, if side == Side::Bottom { r.y0 + PAD / 2 + 50 } else { r.y1 - PAD / 2 - 50 }),
        _ => (cx, cy),
    }
}

// BUILD

struct Exit {
    net: String,
    kind: String,
    terminal: String,
    layer: Layer,
    rect: Rect,
    side: Side,
    channel: usize,
}

pub fn build(design: &Design, leaves: Vec<Leaf>) -> Result<BiasCell> {
    let n = design.net.as_ref().ok_or_else(|| anyhow!("the record has no [net]: `sura net` derives it"))?;
    let floor = design.bias_layout()?;
    let cell = lna_bias(design, n, Probes::default())?;
    let rows = floorplan::resolve(floor, &cell)?;
    let (names, of_slot) = leaves_of(&cell, &rows)?;
    if names.iter().map(|l| &l.name).ne(leaves.iter().map(|l| &l.name)) {
        bail!("the drawn leaves are not the ones that the floorplan needs");
    }
    let dev = |k: usize| -> Result<&DeviceLeaf> {
        leaves[k].device.as_ref().ok_or_else(|| anyhow!("the leaf {} was not drawn", leaves[k].name))
    };

    // Nets of every slot
    let mut slot_nets: Vec<Vec<(String, Vec<String>)>> = vec![];
    for r in &rows {
        let mut v = vec![];
        for (j, s) in r.slots.iter().enumerate() {
            v.push(match &s.item {
                Item::Device(i) => (cell.insts[*i].name.clone(), cell.insts[*i].nets.clone()),
                Item::Tap { kind, net } => (format!("{kind}:{net}#{}.{j}", r.name), vec![net.clone()]),
            });
        }
        slot_nets.push(v);
    }

    let ring_w = (floor.ring_width_um * 1000.0).round() as i64;

    // X placement, rows left-aligned as if there were no spines; the whole
    // placement moves right by the spines once their count is known.
    let place_x = || -> Result<Vec<Vec<i64>>> {
        let x_start = ring_w + RING_GAP + RING_GAP;
        let mut xs = vec![];
        for (ri, r) in rows.iter().enumerate() {
            let mut x = x_start;
            let mut row = vec![];
            for (j, _) in r.slots.iter().enumerate() {
                let b = dev(of_slot[ri][j])?.bbox;
                row.push(x);
                x += snap(b.w()) + r.gap;
            }
            xs.push(row);
        }
        Ok(xs)
    };

    // Exits of every terminal: by x only, so channels are known before the y placement
    let exits_at = |xs: &Vec<Vec<i64>>| -> Result<Vec<Vec<Vec<Exit>>>> {
        let mut all = vec![];
        for (ri, r) in rows.iter().enumerate() {
            let mut row = vec![];
            for (j, s) in r.slots.iter().enumerate() {
                let leaf = dev(of_slot[ri][j])?;
                let origin = (xs[ri][j] - leaf.bbox.x0, 0);
                let mut v = vec![];
                for (t, net) in leaf.terminals.iter().zip(&slot_nets[ri][j].1) {
                    let mut side = side_in_leaf(leaf, t);
                    if s.mirrored {
                        side = if side == Side::Bottom { Side::Top } else { Side::Bottom };
                    }
                    let channel = if side == Side::Bottom { ri } else { ri + 1 };
                    v.push(Exit {
                        net: net.clone(),
                        kind: leaf.kind.clone(),
                        terminal: t.name.clone(),
                        layer: t.layer,
                        rect: place_rect(&t.rect, origin, s.mirrored), // y not final
                        side,
                        channel,
                    });
                }
                row.push(v);
            }
            all.push(row);
        }
        Ok(all)
    };

    // Straps: neighbours in a row whose terminals of one net face the same side
    // at the same height are joined on Metal1 (the reference chain).
    let xs0 = place_x()?;
    let exits0 = exits_at(&xs0)?;

    // Ties sit at the middle of their row's height, clear of the edges of the
    // row's NWell and thick oxide (NW.e1, TGO.a); devices sit on the row's bottom.
    let row_h: Vec<i64> = (0..rows.len())
        .map(|ri| {
            let h = (0..rows[ri].slots.len())
                .map(|j| dev(of_slot[ri][j]).map(|l| l.bbox.h()))
                .collect::<Result<Vec<_>>>()?;
            Ok(h.into_iter().max().unwrap_or(0))
        })
        .collect::<Result<_>>()?;
    let lift = |ri: usize, j: usize| -> i64 {
        match rows[ri].slots[j].item {
            Item::Tap { .. } => snap((row_h[ri] - dev(of_slot[ri][j]).unwrap().bbox.h()) / 2),
            Item::Device(_) => 0,
        }
    };
    // A leaf's rectangle above the bottom of its row, x in the leaf's own frame
    let mirror_y = |ri: usize, j: usize, r: &Rect| -> Rect {
        let leaf = dev(of_slot[ri][j]).unwrap();
        let m = rows[ri].slots[j].mirrored;
        place_rect(r, (0, 0), m).shift(0, lift(ri, j) + if m { leaf.bbox.y1 } else { -leaf.bbox.y0 })
    };
    let mut straps: Vec<(usize, usize, usize, usize, usize)> = vec![]; // row, slot and terminal of both ends
    for (ri, r) in rows.iter().enumerate() {
        for j in 0..r.slots.len().saturating_sub(1) {
            for (ta, ea) in exits0[ri][j].iter().enumerate() {
                for (tb, eb) in exits0[ri][j + 1].iter().enumerate() {
                    if ea.net != eb.net || ea.side != eb.side || ea.layer != M1 || eb.layer != M1 {
                        continue;
                    }
                    let local = |k: usize, t: usize| mirror_y(ri, k, &dev(of_slot[ri][k]).unwrap().terminals[t].rect);
                    let (ya, yb) = (local(j, ta), local(j + 1, tb));
                    if (ya.y0, ya.y1) != (yb.y0, yb.y1) || ea.rect.h() > 1000 {
                        continue;
                    }
                    // Clear of every other Metal1 shape of both devices
                    let bar = Rect::new(ea.rect.x0, ya.y0, eb.rect.x1, ya.y1);
                    let others = [(j, ta), (j + 1, tb)].iter().any(|&(k, t)| {
                        let leaf = dev(of_slot[ri][k]).unwrap();
                        let own = mirror_y(ri, k, &leaf.terminals[t].rect).shift(xs0[ri][k] - leaf.bbox.x0, 0);
                        leaf.shapes.iter().filter(|(l, _)| *l == M1).any(|(_, s)| {
                            let placed = mirror_y(ri, k, s).shift(xs0[ri][k] - leaf.bbox.x0, 0);
                            !own.contains_rect(&placed) && placed.grow(M1_SPACE).intersect(&bar).is_some()
                        })
                    });
                    if !others {
                        straps.push((ri, j, ta, j + 1, tb));
                    }
                }
            }
        }
    }

    // Groups of terminals joined by straps: one branch a group
    let mut group: BTreeMap<(usize, usize, usize), usize> = BTreeMap::new();
    let mut next = 0;
    for (ri, r) in rows.iter().enumerate() {
        for j in 0..r.slots.len() {
            for t in 0..exits0[ri][j].len() {
                group.insert((ri, j, t), next);
                next += 1;
            }
        }
    }
    for &(ri, a, ta, b, tb) in &straps {
        let (ga, gb) = (group[&(ri, a, ta)], group[&(ri, b, tb)]);
        for g in group.values_mut() {
            if *g == gb {
                *g = ga;
            }
        }
    }
    let mut net_groups: BTreeMap<String, BTreeMap<usize, (usize, usize, usize)>> = BTreeMap::new();
    for (&key, &g) in &group {
        let (ri, j, t) = key;
        net_groups.entry(exits0[ri][j][t].net.clone()).or_default().entry(g).or_insert(key);
    }
    let branched: BTreeSet<(usize, usize, usize)> = net_groups
        .iter()
        .filter(|(net, groups)| groups.len() > 1 || cell.ports.contains(net))
        .flat_map(|(_, groups)| groups.values().copied())
        .collect();

    // Spines: every port, and every net found in two channels
    let mut channels_of: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
    for &(ri, j, t) in &branched {
        let e = &exits0[ri][j][t];
        channels_of.entry(e.net.clone()).or_default().insert(e.channel);
    }
    let mut spine_nets: Vec<String> = cell.ports.iter().filter(|p| channels_of.contains_key(*p)).cloned().collect();
    for (net, chans) in &channels_of {
        if chans.len() > 1 && !spine_nets.contains(net) {
            spine_nets.push(net.clone());
        }
    }
    for p in &cell.ports {
        if !channels_of.contains_key(p) {
            bail!("port {p} of {} reaches no terminal in the floorplan", cell.name);
        }
    }
    let spine_x: BTreeMap<String, i64> = spine_nets
        .iter()
        .enumerate()
        .map(|(i, n)| (n.clone(), ring_w + RING_GAP + i as i64 * SPINE_PITCH + SPINE_PITCH / 2))
        .collect();

    // Final x placement and branches by channel
    let dx = spine_nets.len() as i64 * SPINE_PITCH;
    let xs: Vec<Vec<i64>> = xs0.iter().map(|row| row.iter().map(|x| x + dx).collect()).collect();
    let mut exits = exits0;
    for e in exits.iter_mut().flatten().flatten() {
        e.rect = e.rect.shift(dx, 0);
    }
    let channels = rows.len() + 1;
    let mut branches: Vec<Vec<Branch>> = vec![vec![]; channels];
    let mut starts: BTreeMap<(usize, usize, usize), (i64, i64)> = BTreeMap::new(); // x, y in the row's own frame
    for &(ri, j, t) in &branched {
        let e = &exits[ri][j][t];
        let own =
            mirror_y(ri, j, &dev(of_slot[ri][j])?.terminals[t].rect).shift(xs[ri][j] - dev(of_slot[ri][j])?.bbox.x0, 0);
        let (x, y) = branch_start(&e.kind, &e.terminal, &own, e.side);
        starts.insert((ri, j, t), (x, y));
        branches[e.channel].push(Branch { net: e.net.clone(), x, down: e.side == Side::Bottom });
    }
    let mut tracks = vec![];
    for (c, bs) in branches.iter().enumerate() {
        let mut spans: BTreeMap<String, (i64, i64)> = BTreeMap::new();
        for b in bs {
            let s = spans.entry(b.net.clone()).or_insert((b.x, b.x));
            *s = (s.0.min(b.x), s.1.max(b.x));
        }
        for (net, s) in spans.iter_mut() {
            if let Some(&sx) = spine_x.get(net) {
                s.0 = s.0.min(sx);
            }
        }
        let t = route::assign(bs, &spans, CLEAR).map_err(|e| anyhow!("channel {c}: {e}"))?;
        tracks.push((t, spans));
    }

    // Y placement: channel, row, channel, ...
    let mut y = ring_w + RING_GAP;
    let mut row_y = vec![];
    for c in 0..channels {
        let h = (2 * CHANNEL_MARGIN + tracks[c].0.count as i64 * TRACK_PITCH).max(CHANNEL_MIN);
        y += snap(h);
        if c < rows.len() {
            row_y.push(y);
            y += snap(row_h[c]);
        }
    }
    let channel_top: Vec<i64> = (0..channels).map(|c| if c < rows.len() { row_y[c] } else { y }).collect();
    let track_y = |c: usize, k: usize| channel_top[c] - CHANNEL_MARGIN - k as i64 * TRACK_PITCH;
    let inner_top = y + RING_GAP;
    let width = xs.iter().zip(&rows).enumerate().map(|(ri, (x, r))| {
        r.slots.len().checked_sub(1).map(|j| x[j] + dev(of_slot[ri][j]).map(|l| l.bbox.w()).unwrap_or(0)).unwrap_or(0)
    });
    let inner_right = width.max().unwrap_or(0) + RING_GAP;
    let inner = Rect::new(ring_w, ring_w, snap(inner_right), snap(inner_top));
    let outer = inner.grow(ring_w);

    // Placements
    let mut placed = vec![];
    for (ri, r) in rows.iter().enumerate() {
        for (j, s) in r.slots.iter().enumerate() {
            let k = of_slot[ri][j];
            let leaf = dev(k)?;
            let origin = if s.mirrored {
                (xs[ri][j] - leaf.bbox.x0, row_y[ri] + lift(ri, j) + leaf.bbox.y1)
            } else {
                (xs[ri][j] - leaf.bbox.x0, row_y[ri] + lift(ri, j) - leaf.bbox.y0)
            };
            let bbox = place_rect(&leaf.bbox, origin, s.mirrored);
            placed.push(Placed {
                name: slot_nets[ri][j].0.clone(),
                leaf: k,
                row: ri,
                mirrored: s.mirrored,
                origin,
                bbox,
                nets: slot_nets[ri][j].1.clone(),
            });
        }
    }

    // Shapes
    let mut shapes: Vec<(Layer, Rect, String)> = vec![];
    let mut add = |l: Layer, r: Rect, net: &str| shapes.push((l, r, net.to_string()));
    let via = |x: i64, y: i64| Rect::new(x - V_SIZE / 2, y - V_SIZE / 2, x + V_SIZE / 2, y + V_SIZE / 2);
    let pad = |x: i64, y: i64| Rect::new(x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2);
    let stack_pad =
        |x: i64, y: i64| Rect::new(x - STACK_PAD / 2, y - STACK_PAD / 2, x + STACK_PAD / 2, y + STACK_PAD / 2);

    // Straps
    for &(ri, a, ta, b, tb) in &straps {
        let ea = &exits[ri][a][ta];
        let eb = &exits[ri][b][tb];
        let ra = mirror_y(ri, a, &dev(of_slot[ri][a])?.terminals[ta].rect);
        add(M1, Rect::new(ea.rect.x0, row_y[ri] + ra.y0, eb.rect.x1, row_y[ri] + ra.y1), &ea.net);
    }

    // Branches of one net closer than CLEAR in a channel (from both sides, or
    // neighbours) are bridged on Metal2 at their track, and share a Via2 where
    // two would be closer than V2.b.
    let mut by_net: BTreeMap<(usize, String), Vec<(i64, (usize, usize, usize))>> = BTreeMap::new();
    for (&key, &(x, _)) in &starts {
        let e = &exits[key.0][key.1][key.2];
        if e.layer == M1 {
            by_net.entry((e.channel, e.net.clone())).or_default().push((x, key));
        }
    }
    let mut no_v2: BTreeSet<(usize, usize, usize)> = BTreeSet::new();
    for ((c, net), list) in by_net.iter_mut() {
        list.sort();
        let ty = track_y(*c, tracks[*c].0.track_of[net]);
        let mut kept = list[0].0;
        for pair in list.windows(2) {
            let ((xa, _), (xb, kb)) = (pair[0], pair[1]);
            if xb - xa < CLEAR {
                add(M2, Rect::new(xa - WIRE_W / 2, ty - PAD / 2, xb + WIRE_W / 2, ty + PAD / 2), net);
            }
            if xb - kept < V_SIZE + V_SPACE {
                no_v2.insert(kb);
            } else {
                kept = xb;
            }
        }
    }

    // Branches, their vias and the trunks
    for (&(ri, j, t), &(x, y_own)) in &starts {
        let e = &exits[ri][j][t];
        let y0 = row_y[ri] + y_own;
        let c = e.channel;
        let ty = track_y(c, tracks[c].0.track_of[&e.net]);
        let span = (y0.min(ty), y0.max(ty));
        match e.layer {
            M1 => {
                add(M1, pad(x, y0), &e.net);
                add(V1, via(x, y0), &e.net);
                add(M2, Rect::new(x - WIRE_W / 2, span.0 - PAD / 2, x + WIRE_W / 2, span.1 + PAD / 2), &e.net);
                if !no_v2.contains(&(ri, j, t)) {
                    add(V2, via(x, ty), &e.net);
                }
            }
            TM1 => {
                // Down to Metal3 through TopVia1, Via4 and Via3 at the track
                let tv = Rect::new(x - TV1_SIZE / 2, ty - TV1_SIZE / 2, x + TV1_SIZE / 2, ty + TV1_SIZE / 2);
                let grow = TV1_SIZE / 2 + 420;
                let (y0, y1) = (span.0.min(ty - grow), span.1.max(ty + grow));
                add(TM1, Rect::new(x - TM1_BRANCH_W / 2, y0, x + TM1_BRANCH_W / 2, y1), &e.net);
                add(TV1, tv, &e.net);
                add(M5, tv.grow(TV1_M5), &e.net);
                add(V4, via(x, ty), &e.net);
                add(M4, stack_pad(x, ty), &e.net);
                add(V3, via(x, ty), &e.net);
            }
            M5 => {
                add(
                    M5,
                    Rect::new(x - M5_BRANCH_W / 2, span.0 - PAD / 2, x + M5_BRANCH_W / 2, span.1 + PAD / 2),
                    &e.net,
                );
                add(V4, via(x, ty), &e.net);
                add(M4, stack_pad(x, ty), &e.net);
                add(V3, via(x, ty), &e.net);
            }
            l => bail!("a terminal on layer {l:?} has no branch"),
        }
    }
    for (c, (t, spans)) in tracks.iter().enumerate() {
        for (net, &(x0, x1)) in spans {
            let ty = track_y(c, t.track_of[net]);
            add(M3, Rect::new(x0 - WIRE_W / 2, ty - WIRE_W / 2, x1 + WIRE_W / 2, ty + WIRE_W / 2), net);
            if let Some(&sx) = spine_x.get(net) {
                add(V3, via(sx, ty), net);
            }
        }
    }

    // Spines, the vss one down to the ring, the ports up to the top edge
    let mut pins = vec![];
    for net in &spine_nets {
        let sx = spine_x[net];
        let ys: Vec<i64> =
            (0..channels).filter_map(|c| tracks[c].0.track_of.get(net).map(|&k| track_y(c, k))).collect();
        let mut lo = ys.iter().copied().min().unwrap_or(inner.y0);
        let hi = ys.iter().copied().max().unwrap_or(inner.y0);
        if net == "vss" {
            let ring_y = (outer.y0 + inner.y0) / 2;
            lo = ring_y;
            for (l, r) in [
                (V3, via(sx, ring_y)),
                (M3, stack_pad(sx, ring_y)),
                (V2, via(sx, ring_y)),
                (M2, stack_pad(sx, ring_y)),
                (V1, via(sx, ring_y)),
            ] {
                add(l, r, net);
            }
        }
        let top = if cell.ports.contains(net) {
            pins.push(Pin {
                name: net.clone(),
                rect: Rect::new(sx - SPINE_W / 2, outer.y1 - PIN_H, sx + SPINE_W / 2, outer.y1),
            });
            outer.y1
        } else {
            hi + PAD / 2
        };
        add(M4, Rect::new(sx - SPINE_W / 2, lo - PAD / 2, sx + SPINE_W / 2, top), net);
    }

    // Ring, wells and thick oxide over the rows that need them
    for (l, r) in super::ring::draw(&inner, &outer) {
        add(l, r, if l == M1 { "vss" } else { "" });
    }
    // The deck ORs drawn nBuLay (the ntap1's) with the nBuLay it makes from
    // NWell, which leaves slivers under NBL.a's 1 um. One nBuLay over both avoids
    // them. Wells go over each run of PMOS and ntap1, so no other device lies in one.
    // Thick oxide goes over each run of MOS between ties, so that no tie sits
    // inside it (NW.e1 asks 0.62 um of NWell round a tie in thick oxide).
    let in_leaf = |p: &Placed, layer: Layer| -> Vec<Rect> {
        let leaf = leaves[p.leaf].device.as_ref().unwrap();
        leaf.shapes.iter().filter(|(l, _)| *l == layer).map(|(_, r)| place_rect(r, p.origin, p.mirrored)).collect()
    };
    for (ri, r) in rows.iter().enumerate() {
        let in_row: Vec<&Placed> = placed.iter().filter(|p| p.row == ri).collect();
        for run in in_row.split(|p| in_leaf(p, NWELL).is_empty()).filter(|run| !run.is_empty()) {
            if !run.iter().any(|p| p.name.starts_with("ntap1:")) {
                bail!("row {}: the NWell from {} to {} holds no ntap1", r.name, run[0].name, run[run.len() - 1].name);
            }
            let cover = |layer: Layer| run.iter().flat_map(|p| in_leaf(p, layer)).reduce(|a, r| a.union(&r));
            let nwell = cover(NWELL).expect("a run of NWell");
            let nbulay = cover(NBULAY).map_or(nwell.grow(-NBULAY_IN_NWELL), |b| b.union(&nwell.grow(-NBULAY_IN_NWELL)));
            add(NWELL, nwell, "");
            add(NBULAY, nbulay, "");
        }
        for run in in_row.split(|p| in_leaf(p, TGO).is_empty()) {
            if let Some(r) = run.iter().flat_map(|p| in_leaf(p, TGO)).reduce(|a, r| a.union(&r)) {
                add(TGO, r, "");
            }
        }
    }

    let out = BiasCell { subckt: cell, leaves, placed, shapes, pins, bbox: outer };
    check_shorts(&out)?;
    Ok(out)
}

trait Contains {
    fn contains_rect(&self, other: &Rect) -> bool;
}

impl Contains for Rect {
    fn contains_rect(&self, o: &Rect) -> bool {
        self.x0 <= o.x0 && self.y0 <= o.y0 && o.x1 <= self.x1 && o.y1 <= self.y1
    }
}

// CHECKS

/// Metal of two nets closer than its spacing rule: drawn wiring against
/// wiring and against the devices' own metal. A device's metal off its
/// terminals belongs to no net that wiring may touch.
pub fn check_shorts(cell: &BiasCell) -> Result<()> {
    let mut metal: Vec<(Layer, Rect, String)> =
        cell.shapes.iter().filter(|(l, _, _)| space_of(*l).is_some()).cloned().collect();
    let wiring = metal.len();
    for p in &cell.placed {
        let leaf = cell.leaves[p.leaf].device.as_ref().unwrap();
        for (l, r) in leaf.shapes.iter().filter(|(l, _)| space_of(*l).is_some()) {
            let placed = place_rect(r, p.origin, p.mirrored);
            let net = leaf
                .terminals
                .iter()
                .zip(&p.nets)
                .find(|(t, _)| t.layer == *l && t.rect.contains_rect(r))
                .map(|(_, n)| n.clone())
                .unwrap_or_else(|| format!("{} inside", p.name));
            metal.push((*l, placed, net));
        }
    }
    let mut found = vec![];
    for i in 0..wiring {
        let (l, a, na) = &metal[i];
        let space = space_of(*l).unwrap();
        for (j, (m, b, nb)) in metal.iter().enumerate() {
            if j == i || m != l || (j < wiring && j < i) {
                continue;
            }
            let near = a.grow(space).intersect(b).is_some();
            if na != nb && (near || a.touches(b)) {
                found.push(format!("{l:?} of {na} at {a:?} and of {nb} at {b:?}"));
            } else if na == nb && near && !a.touches(b) {
                found.push(format!("{l:?} of {na} at {a:?} and {b:?}, a notch under the spacing"));
            }
        }
    }

    // Cuts of one layer closer than their spacing, whatever their nets
    let cuts: Vec<&(Layer, Rect, String)> =
        cell.shapes.iter().filter(|(l, _, _)| [V1, V2, V3, V4, TV1].contains(l)).collect();
    for (i, (l, a, _)) in cuts.iter().enumerate() {
        let space = if *l == TV1 { TV1_SPACE } else { V_SPACE };
        for (m, b, _) in &cuts[i + 1..] {
            if m == l && a != b && a.grow(space).intersect(b).is_some() {
                found.push(format!("{l:?} cuts at {a:?} and {b:?} closer than {space} nm"));
            }
        }
    }
    if !found.is_empty() {
        let n = found.len();
        found.truncate(8);
        bail!(
            "{BIAS_CELL}: {n} places where wiring comes too close to another net or to itself:\n  {}",
            found.join("\n  ")
        );
    }
    Ok(())
}

// GDS AND LEF

pub fn gds_library(cell: &BiasCell) -> Result<gds21::GdsLibrary> {
    use super::boundary;
    use gds21::*;
    let mut lib = GdsLibrary::new("sura");
    for l in &cell.leaves {
        let mut s = l.device.as_ref().ok_or_else(|| anyhow!("the leaf {} was not drawn", l.name))?.cell.clone();
        s.name = l.name.clone();
        lib.structs.push(s);
    }
    let mut top = GdsStruct::new(BIAS_CELL);
    for p in &cell.placed {
        top.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: cell.leaves[p.leaf].name.clone(),
            xy: GdsPoint::new(p.origin.0 as i32, p.origin.1 as i32),
            strans: p.mirrored.then(|| GdsStrans { reflected: true, ..Default::default() }),
            ..Default::default()
        }));
    }
    for (l, r, _) in &cell.shapes {
        top.elems.push(boundary(*l, r));
    }
    for pin in &cell.pins {
        top.elems.push(boundary(pin_of(M4), &pin.rect));
        top.elems.push(super::pin_label(&pin.name, M4, &pin.rect));
    }
    lib.structs.push(top);
    Ok(lib)
}

pub fn lef(cell: &BiasCell) -> Result<String> {
    use super::lef::{block, geometries, port_pin, text_of};

    // Obstructions: every metal of the devices and the wiring, off the pins
    let mut obs: BTreeMap<Layer, Vec<Rect>> = BTreeMap::new();
    for p in &cell.placed {
        let leaf = cell.leaves[p.leaf].device.as_ref().unwrap();
        for (m, _) in METALS {
            if let Some(r) = leaf.shapes.iter().filter(|(l, _)| l == m).map(|(_, r)| *r).reduce(|a, r| a.union(&r)) {
                obs.entry(*m).or_default().push(place_rect(&r, p.origin, p.mirrored));
            }
        }
    }
    for (l, r, net) in &cell.shapes {
        if !METALS.iter().any(|(m, _)| m == l) {
            continue;
        }
        match cell.pins.iter().find(|p| &p.name == net && *l == M4 && r.intersect(&p.rect).is_some()) {
            Some(pin) if r.y1 > pin.rect.y0 => {
                obs.entry(*l).or_default().push(Rect::new(r.x0, r.y0, r.x1, pin.rect.y0))
            }
            _ => obs.entry(*l).or_default().push(*r),
        }
    }

    let mut m = block(BIAS_CELL, &cell.bbox);
    m.pins = cell.pins.iter().map(|p| port_pin(&p.name, M4, &p.rect)).collect();
    for (l, rects) in &obs {
        m.obs.push(geometries(*l, rects));
    }
    text_of(m)
}

// READ BACK

/// Every placement found exactly once among the instances of the written GDS,
/// and no two devices overlapping.
pub fn check_gds(bytes: &[u8], cell: &BiasCell) -> Result<()> {
    use gds21::*;
    let lib = GdsLibrary::from_bytes(bytes.to_vec())
        .map_err(|e| anyhow!("the GDS of {BIAS_CELL} does not read back: {e:?}"))?;
    let top =
        lib.structs.iter().find(|s| s.name == BIAS_CELL).ok_or_else(|| anyhow!("the GDS has no cell {BIAS_CELL}"))?;
    // Leaf outlines as the file holds them
    let mut leaves: BTreeMap<&str, Rect> = BTreeMap::new();
    for st in lib.structs.iter().filter(|st| st.name != BIAS_CELL) {
        let b = st
            .elems
            .iter()
            .filter_map(|e| match e {
                GdsElement::GdsBoundary(b) => Some(super::device::bbox_of(&b.xy)),
                _ => None,
            })
            .reduce(|a, r| a.union(&r))
            .ok_or_else(|| anyhow!("the leaf {} in the GDS of {BIAS_CELL} holds no shape", st.name))?;
        leaves.insert(st.name.as_str(), b);
    }
    let drawn = top.elems.iter().filter(|e| matches!(e, GdsElement::GdsBoundary(_))).count();
    let labels = top.elems.iter().filter(|e| matches!(e, GdsElement::GdsTextElem(_))).count();
    if drawn != cell.shapes.len() + cell.pins.len() || labels != cell.pins.len() {
        bail!(
            "the GDS of {BIAS_CELL} holds {drawn} shapes and {labels} labels in its top cell for {} drawn and {} pins",
            cell.shapes.len(),
            cell.pins.len()
        );
    }
    let mut found: Vec<(String, i64, i64, bool)> = vec![];
    for e in &top.elems {
        match e {
            GdsElement::GdsStructRef(r) => {
                let flip = r.strans.as_ref().is_some_and(|s| s.reflected);
                let turned = r
                    .strans
                    .as_ref()
                    .is_some_and(|s| s.angle.is_some_and(|a| a != 0.0) || s.mag.is_some_and(|m| m != 1.0));
                if turned {
                    bail!("an instance of {} in {BIAS_CELL} is turned or scaled", r.name);
                }
                found.push((r.name.clone(), r.xy.x as i64, r.xy.y as i64, flip));
            }
            GdsElement::GdsArrayRef(a) => bail!("{BIAS_CELL} holds an array of {}", a.name),
            _ => {}
        }
    }
    for p in &cell.placed {
        let key = (cell.leaves[p.leaf].name.clone(), p.origin.0, p.origin.1, p.mirrored);
        let k = found.iter().filter(|f| **f == key).count();
        if k != 1 {
            bail!("{} is found {k} times in the GDS of {BIAS_CELL}, not once", p.name);
        }
    }
    if found.len() != cell.placed.len() {
        bail!("the GDS of {BIAS_CELL} holds {} instances for {} placements", found.len(), cell.placed.len());
    }
    let boxes: Vec<(String, Rect)> = found
        .iter()
        .map(|(name, x, y, flip)| {
            let b = leaves.get(name.as_str()).ok_or_else(|| anyhow!("the GDS places {name}, which is no leaf"))?;
            Ok((name.clone(), place_rect(b, (*x, *y), *flip)))
        })
        .collect::<Result<_>>()?;
    for (i, (na, a)) in boxes.iter().enumerate() {
        for (nb, b) in &boxes[i + 1..] {
            if a.intersect(b).is_some() {
                bail!("in the GDS of {BIAS_CELL}, {na} at {a:?} overlaps {nb} at {b:?}");
            }
        }
    }
    Ok(())
}
