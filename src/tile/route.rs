use anyhow::{bail, Result};
use std::collections::{BTreeMap, BTreeSet};

/// A branch entering a channel: from the row above (down) or below (up).
#[derive(Debug, Clone, PartialEq)]
pub struct Branch {
    pub net: String,
    pub x: i64,
    pub down: bool,
}

/// The tracks of one channel, top track first, each holding nets whose trunks
/// do not overlap.
#[derive(Debug, Clone, PartialEq)]
pub struct Tracks {
    pub track_of: BTreeMap<String, usize>,
    pub count: usize,
}

/// Tracks for the trunks of one channel. A branch coming down and one coming
/// up that lie closer than `clear` in x would cross unless the net coming down
/// has the higher track, so those pairs order the nets; the order is kept by
/// giving every net the level of its longest chain of such constraints, and
/// trunks of one level share tracks where they do not come within `clear`.
/// `spans` gives each net's trunk from x0 to x1.
pub fn assign(branches: &[Branch], spans: &BTreeMap<String, (i64, i64)>, clear: i64) -> Result<Tracks> {
    let nets: BTreeSet<&str> = branches.iter().map(|b| b.net.as_str()).collect();

    // Constraints: above -> below
    let mut below: BTreeMap<&str, BTreeSet<&str>> = BTreeMap::new();
    for a in branches.iter().filter(|b| b.down) {
        for b in branches.iter().filter(|b| !b.down) {
            if a.net != b.net && (a.x - b.x).abs() < clear {
                below.entry(a.net.as_str()).or_default().insert(b.net.as_str());
            }
        }
    }

    // Level: longest chain from above, by repeated relaxation
    let mut level: BTreeMap<&str, usize> = nets.iter().map(|n| (*n, 0)).collect();
    for round in 0..=nets.len() {
        let mut changed = false;
        for (a, bs) in &below {
            for b in bs {
                if level[b] < level[a] + 1 {
                    level.insert(b, level[a] + 1);
                    changed = true;
                }
            }
        }
        if !changed {
            break;
        }
        if round == nets.len() {
            let cycle: Vec<&str> = below.keys().copied().collect();
            bail!("the branches of nets {} cross each other in a channel whatever their order: move a device in the floorplan", cycle.join(", "));
        }
    }

    // Tracks, level by level, packing trunks that keep `clear` apart
    let mut track_of = BTreeMap::new();
    let mut count = 0;
    let top = level.values().copied().max().unwrap_or(0);
    for l in 0..=top {
        let mut members: Vec<(&str, (i64, i64))> =
            level.iter().filter(|(_, v)| **v == l).map(|(n, _)| (*n, spans[*n])).collect();
        members.sort_by_key(|(n, (x0, _))| (*x0, *n));
        let mut ends: Vec<i64> = vec![]; // right end of each track of this level
        for (n, (x0, x1)) in members {
            let k = match ends.iter().position(|e| e + clear <= x0) {
                Some(k) => k,
                None => {
                    ends.push(i64::MIN);
                    ends.len() - 1
                }
            };
            ends[k] = x1;
            track_of.insert(n.to_string(), count + k);
        }
        count += ends.len();
    }
    Ok(Tracks { track_of, count })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn b(net: &str, x: i64, down: bool) -> Branch {
        Branch { net: net.into(), x, down }
    }

    fn spans(b: &[Branch]) -> BTreeMap<String, (i64, i64)> {
        let mut s: BTreeMap<String, (i64, i64)> = BTreeMap::new();
        for x in b {
            let e = s.entry(x.net.clone()).or_insert((x.x, x.x));
            *e = (e.0.min(x.x), e.1.max(x.x));
        }
        s
    }

    #[test]
    fn a_branch_coming_down_over_one_going_up_gets_the_higher_track() {
        // Both orders of the same pair
        for (first, second) in [("a", "b"), ("b", "a")] {
            let br = [b(first, 0, true), b(first, 5000, false), b(second, 100, false), b(second, 4000, true)];
            let t = assign(&br, &spans(&br), 600);
            // first comes down at 0 over second going up at 100: first above second;
            // second comes down at 4000, first goes up at 5000, 1000 apart: no constraint.
            let t = t.unwrap();
            assert!(t.track_of[first] < t.track_of[second], "{t:?}");
            assert_eq!(t.count, 2);
        }
    }

    #[test]
    fn trunks_apart_share_a_track_and_overlapping_ones_do_not() {
        let br = [b("a", 0, true), b("a", 1000, true), b("c", 1600, true), b("c", 3000, true)];
        assert_eq!(assign(&br, &spans(&br), 600).unwrap().count, 1);
        let br = [b("a", 0, true), b("a", 1000, true), b("c", 1500, true), b("c", 3000, true)];
        assert_eq!(assign(&br, &spans(&br), 600).unwrap().count, 2);
    }

    #[test]
    fn crossing_both_ways_fails() {
        let br = [b("a", 0, true), b("b", 100, false), b("b", 9000, true), b("a", 9100, false)];
        let e = assign(&br, &spans(&br), 600).unwrap_err().to_string();
        assert!(e.contains("a, b"), "{e}");
    }
}
