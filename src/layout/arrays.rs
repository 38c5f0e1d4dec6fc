//! The amplifier's matched arrays and their finger order.
//!
//! A row is an Euler trail over the graph of its diffusion nets: each finger is one link, and
//! neighbouring fingers share the diffusion between them. The first half-row is one trail, and
//! the second half is the same trail mirrored, so every device of the row has its centroid at
//! the row's centre.

use crate::kit::Polarity;
use anyhow::{bail, Result};
use std::collections::BTreeMap;

/// One device of a row: a link between its drain and source nets.
#[derive(Debug, Clone, Copy)]
pub struct Link {
    pub device: &'static str,
    pub group: &'static str,
    pub gate: &'static str,
    pub drain: &'static str,
    pub source: &'static str,
}

#[derive(Debug, Clone)]
pub struct ArrayDef {
    pub cell: &'static str,
    pub polarity: Polarity,
    pub links: &'static [Link],
    /// Net of the guard ring, the body and the end dummies' gates.
    pub rail: &'static str,
    /// Nets that the row may end on, most wanted first, after the rail. The end dummies load
    /// the end net, so a side of a matched pair comes last, and rows that share a pair end on
    /// opposite sides of it: vc_row on da and p1p0_row on db, p3_row on xa and n2_row on xb.
    pub ends: &'static [&'static str],
    /// Ports of the row's subcircuit, in the order of its schematic (designs/rows_spice.py)
    pub ports: &'static [&'static str],
}

const fn link(device: &'static str, group: &'static str, gate: &'static str, drain: &'static str, source: &'static str) -> Link {
    Link { device, group, gate, drain, source }
}

/// The six rows of the amplifier, from the top of the floorplan down.
pub const ARRAYS: &[ArrayDef] = &[
    ArrayDef {
        cell: "p2_row",
        polarity: Polarity::P,
        links: &[link("P2", "P2", "pbias", "t", "vdd"), link("PB", "PB", "pbias", "pbias", "vdd")],
        rail: "vdd",
        ends: &["t", "pbias"],
        ports: &["t", "pbias", "vdd"],
    },
    ArrayDef {
        cell: "p3_row",
        polarity: Polarity::P,
        links: &[link("P3a", "P3", "inp", "xa", "t"), link("P3b", "P3", "inn", "xb", "t")],
        rail: "t",
        ends: &["xa", "xb"],
        ports: &["xa", "xb", "inp", "inn", "t"],
    },
    ArrayDef {
        cell: "p1p0_row",
        polarity: Polarity::P,
        links: &[
            link("P1a", "P1", "da", "da", "vdd"),
            link("P0a", "P0", "da", "out", "vdd"),
            link("P1b", "P1", "db", "db", "vdd"),
            link("P0b", "P0", "db", "ob", "vdd"),
        ],
        rail: "vdd",
        ends: &["out", "ob", "db", "da"],
        ports: &["da", "db", "out", "ob", "vdd"],
    },
    ArrayDef {
        cell: "vc_row",
        polarity: Polarity::N,
        links: &[
            link("N0a", "N0", "inp", "da", "xa"),
            link("N1a", "N1", "inn", "vdd", "xa"),
            link("N1b", "N1", "inp", "vdd", "xb"),
            link("N0b", "N0", "inn", "db", "xb"),
        ],
        rail: "vss",
        ends: &["vdd", "xa", "xb", "da", "db"],
        ports: &["da", "db", "xa", "xb", "vdd", "inp", "inn", "vss"],
    },
    ArrayDef {
        cell: "n2_row",
        polarity: Polarity::N,
        links: &[
            link("N2a", "N2", "ibias", "xa", "vss"),
            link("NB", "NB", "ibias", "ibias", "vss"),
            link("NP", "NP", "ibias", "pbias", "vss"),
            link("N2b", "N2", "ibias", "xb", "vss"),
        ],
        rail: "vss",
        ends: &["ibias", "pbias", "xb", "xa"],
        ports: &["xa", "xb", "ibias", "pbias", "vss"],
    },
    ArrayDef {
        cell: "n3_row",
        polarity: Polarity::N,
        links: &[link("N3a", "N3", "ob", "out", "vss"), link("N3b", "N3", "ob", "ob", "vss")],
        rail: "vss",
        ends: &["out", "ob"],
        ports: &["out", "ob", "vss"],
    },
];

#[cfg(test)]
pub fn find(cell: &str) -> Option<&'static ArrayDef> {
    ARRAYS.iter().find(|array| array.cell == cell)
}

impl ArrayDef {
    /// Diffusion nets in the order the links first name them.
    pub fn nets(&self) -> Vec<&'static str> {
        let mut nets: Vec<&'static str> = Vec::new();
        for link in self.links {
            for net in [link.drain, link.source] {
                if !nets.contains(&net) {
                    nets.push(net);
                }
            }
        }
        nets
    }

    /// Groups of the row in link order, each once.
    pub fn groups(&self) -> Vec<&'static str> {
        let mut groups: Vec<&'static str> = Vec::new();
        for link in self.links {
            if !groups.contains(&link.group) {
                groups.push(link.group);
            }
        }
        groups
    }
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Finger {
    /// None for an end dummy.
    pub device: Option<&'static str>,
    pub gate: &'static str,
    pub left: &'static str,
    pub right: &'static str,
}

/// One step of a half-row: the link crossed and the nets it leaves and reaches.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Step {
    pub link: usize,
    pub from: usize,
    pub to: usize,
}

/// Nets reachable from `start` over the links with crossings left.
fn reachable(start: usize, ends: &[(usize, usize)], left: &[u32], nets: usize) -> usize {
    let mut seen = vec![false; nets];
    let mut stack = vec![start];
    seen[start] = true;
    while let Some(net) = stack.pop() {
        for (index, &(a, b)) in ends.iter().enumerate() {
            if left[index] == 0 {
                continue;
            }
            let other = if a == net {
                b
            } else if b == net {
                a
            } else {
                continue;
            };
            if !seen[other] {
                seen[other] = true;
                stack.push(other);
            }
        }
    }
    seen.iter().filter(|&&seen| seen).count()
}

/// An Euler trail that crosses link i `counts[i]` times, link i joining nets `ends[i]`.
///
/// A trail exists when the links are connected and at most two nets meet an odd number of
/// finger ends. It starts at `start` (which must be odd when two nets are). Fleury's rule keeps
/// it from cutting itself off. Among the links it may take, it takes the one least far through
/// its own crossings, the lower index on a tie, so every device's fingers are spread along the
/// half-row rather than bunched at one end.
pub fn trail(ends: &[(usize, usize)], counts: &[u32], nets: usize, start: usize) -> Vec<Step> {
    let mut left = counts.to_vec();
    let mut used = vec![0u32; counts.len()];
    let total: u32 = counts.iter().sum();
    let mut steps = Vec::with_capacity(total as usize);
    let mut here = start;
    while steps.len() < total as usize {
        let candidates: Vec<usize> = (0..ends.len()).filter(|&index| left[index] > 0 && (ends[index].0 == here || ends[index].1 == here)).collect();
        let crosses = |index: usize, left: &mut Vec<u32>| -> bool {
            if left[index] > 1 || candidates.len() == 1 {
                return true;
            }
            // a last crossing is taken only when it does not strand links behind it
            let before = reachable(here, ends, left, nets);
            left[index] -= 1;
            let other = if ends[index].0 == here { ends[index].1 } else { ends[index].0 };
            let after = reachable(other, ends, left, nets);
            left[index] += 1;
            after == before || left.iter().sum::<u32>() == 1
        };
        let mut order = candidates.clone();
        // least progress first: used/count, compared without division
        order.sort_by(|&a, &b| (u64::from(used[a]) * u64::from(counts[b])).cmp(&(u64::from(used[b]) * u64::from(counts[a]))).then(a.cmp(&b)));
        let chosen = order.iter().copied().find(|&index| crosses(index, &mut left)).unwrap_or(order[0]);
        let next = if ends[chosen].0 == here { ends[chosen].1 } else { ends[chosen].0 };
        left[chosen] -= 1;
        used[chosen] += 1;
        steps.push(Step { link: chosen, from: here, to: next });
        here = next;
    }
    steps
}

/// The half-row of one array: its start net and steps, given each link's fingers in a half.
pub fn half_walk(array: &ArrayDef, counts: &[u32]) -> Result<(usize, Vec<Step>)> {
    let nets = array.nets();
    let index_of = |net: &str| nets.iter().position(|&known| known == net).expect("net of a link");
    let ends: Vec<(usize, usize)> = array.links.iter().map(|link| (index_of(link.drain), index_of(link.source))).collect();
    if counts.len() != ends.len() || counts.iter().any(|&count| count == 0) {
        bail!("every device needs at least one finger in each half-row, got {counts:?}");
    }
    let all = vec![1u32; ends.len()];
    if reachable(ends[0].0, &ends, &all, nets.len()) != nets.len() {
        bail!("the devices of the row do not form one connected diffusion");
    }

    let mut degree = vec![0u32; nets.len()];
    for (&(a, b), &count) in ends.iter().zip(counts) {
        degree[a] += count;
        degree[b] += count;
    }
    let odd: Vec<usize> = (0..nets.len()).filter(|&net| degree[net] % 2 == 1).collect();
    if odd.len() > 2 {
        let names: Vec<&str> = odd.iter().map(|&net| nets[net]).collect();
        bail!(
            "the nets {} each meet an odd number of finger ends in a half-row; a shared-diffusion row allows at most two",
            names.join(", ")
        );
    }

    // the end net: the rail, then the row's own order of preference, then the first net
    let preference: Vec<&str> = std::iter::once(array.rail).chain(array.ends.iter().copied()).collect();
    let rank = |net: usize| preference.iter().position(|&name| name == nets[net]).unwrap_or(preference.len() + net);
    let start = if odd.is_empty() {
        (0..nets.len()).min_by_key(|&net| rank(net)).expect("row has nets")
    } else {
        odd.iter().copied().min_by_key(|&net| rank(net)).expect("two odd nets")
    };
    Ok((start, trail(&ends, counts, nets.len(), start)))
}

/// Finger order of a whole row, end dummies included.
pub fn row(array: &ArrayDef, fingers_per_side: &BTreeMap<&str, u32>) -> Result<Vec<Finger>> {
    let mut counts = Vec::new();
    for link in array.links {
        let Some(&per_side) = fingers_per_side.get(link.group) else {
            bail!("{}: no finger count for {}", array.cell, link.group);
        };
        if per_side % 2 != 0 {
            bail!(
                "{}: {} has {per_side} fingers a side; each device's fingers are split between the two mirrored half-rows, so the count must be even",
                array.cell, link.group
            );
        }
        counts.push(per_side / 2);
    }
    let (_, steps) = half_walk(array, &counts).map_err(|error| {
        let groups: Vec<String> = array.links.iter().zip(&counts).map(|(link, count)| format!("{} {}", link.device, count)).collect();
        error.context(format!("{}: the fingers per half-row ({}) can't be drawn as one shared-diffusion row", array.cell, groups.join(", ")))
    })?;

    let nets = array.nets();
    let half: Vec<Finger> = steps
        .iter()
        .map(|step| {
            let link = &array.links[step.link];
            Finger { device: Some(link.device), gate: link.gate, left: nets[step.from], right: nets[step.to] }
        })
        .collect();
    let mirrored = half.iter().rev().map(|finger| Finger { left: finger.right, right: finger.left, ..finger.clone() });
    let mut fingers: Vec<Finger> = half.iter().cloned().chain(mirrored).collect();
    let first = fingers[0].left;
    let last = fingers[fingers.len() - 1].right;
    fingers.insert(0, Finger { device: None, gate: array.rail, left: first, right: first });
    fingers.push(Finger { device: None, gate: array.rail, left: last, right: last });
    check_diode_joins(array, &fingers)?;
    Ok(fingers)
}

/// Columns where a diode-connected net meets its own gate strap: a diffusion column of the net
/// whose two neighbouring fingers are both gated by it. The column index counts from the left
/// edge of the row (0 to fingers).
pub fn diode_columns(fingers: &[Finger]) -> Vec<usize> {
    (1..fingers.len())
        .filter(|&column| {
            let (left, right) = (&fingers[column - 1], &fingers[column]);
            left.device.is_some() && right.device.is_some() && left.gate == left.right && right.gate == left.right
        })
        .collect()
}

/// A net that is both a gate and a diffusion net of the row must reach its strap through at
/// least one column, or the row can't join its two tracks on metal.
fn check_diode_joins(array: &ArrayDef, fingers: &[Finger]) -> Result<()> {
    let joined: Vec<&str> = diode_columns(fingers).into_iter().map(|column| fingers[column].left).collect();
    let nets = array.nets();
    for link in array.links {
        if nets.contains(&link.gate) && !joined.contains(&link.gate) {
            bail!(
                "{}: {} is a gate and a diffusion net, but no column of {} lies between two fingers gated by it, so the row can't join its diffusion to its gate; {} needs at least two fingers in each half-row",
                array.cell, link.gate, link.gate, link.group
            );
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn order(cell: &str, sizes: &[(&'static str, u32)]) -> Result<Vec<Finger>> {
        let per_side: BTreeMap<&str, u32> = sizes.iter().cloned().collect();
        row(find(cell).unwrap(), &per_side)
    }

    fn devices(fingers: &[Finger]) -> Vec<&str> {
        fingers.iter().map(|finger| finger.device.unwrap_or("D")).collect()
    }

    fn junctions(fingers: &[Finger]) -> Vec<&str> {
        fingers
            .windows(2)
            .map(|pair| {
                assert_eq!(pair[0].right, pair[1].left, "diffusion shared by two nets");
                pair[0].right
            })
            .collect()
    }

    /// Every junction a shared net, every device on its own nets and gate, the counts as asked,
    /// and every device's centroid at the row's centre.
    fn check_row(fingers: &[Finger], array: &ArrayDef, sizes: &[(&str, u32)]) {
        junctions(fingers);
        for finger in fingers {
            match finger.device {
                Some(name) => {
                    let link = array.links.iter().find(|link| link.device == name).unwrap();
                    let pair = [link.drain, link.source];
                    assert!(pair.contains(&finger.left) && pair.contains(&finger.right) && finger.left != finger.right);
                    assert_eq!(finger.gate, link.gate);
                }
                None => {
                    assert_eq!(finger.left, finger.right);
                    assert_eq!(finger.gate, array.rail);
                }
            }
        }
        let centre = (fingers.len() - 1) as f64 / 2.0;
        for link in array.links {
            let places: Vec<usize> = (0..fingers.len()).filter(|&i| fingers[i].device == Some(link.device)).collect();
            let want = sizes.iter().find(|(group, _)| *group == link.group).unwrap().1;
            assert_eq!(places.len() as u32, want, "{}", link.device);
            let centroid = places.iter().sum::<usize>() as f64 / places.len() as f64;
            assert!((centroid - centre).abs() < 0.5, "{} centroid {centroid} against {centre}", link.device);
        }
    }

    #[test]
    fn vc_row_one_finger_each_half() {
        let fingers = order("vc_row", &[("N0", 2), ("N1", 2)]).unwrap();
        assert_eq!(devices(&fingers), ["D", "N0a", "N1a", "N1b", "N0b", "N0b", "N1b", "N1a", "N0a", "D"]);
        assert_eq!(junctions(&fingers), ["da", "xa", "vdd", "xb", "db", "xb", "vdd", "xa", "da"]);
    }

    #[test]
    fn vc_row_every_drawable_parity() {
        let array = find("vc_row").unwrap();
        for n0 in [2, 4, 6, 8] {
            for n1 in [2, 4, 6, 8] {
                let sizes = [("N0", n0), ("N1", n1)];
                let result = order("vc_row", &sizes);
                let drawable = !((n0 / 2) % 2 == 1 && (n1 / 2) % 2 == 0);
                assert_eq!(result.is_ok(), drawable, "N0 {n0} N1 {n1}");
                if let Ok(fingers) = result {
                    check_row(&fingers, array, &sizes);
                }
            }
        }
    }

    #[test]
    fn vc_row_spreads_its_devices() {
        let fingers = order("vc_row", &[("N0", 4), ("N1", 2)]).unwrap();
        assert_eq!(devices(&fingers), ["D", "N0a", "N0a", "N1a", "N1b", "N0b", "N0b", "N0b", "N0b", "N1b", "N1a", "N0a", "N0a", "D"]);
        assert_eq!(fingers[0].left, "xa");
        // both odd: a wave from da to db and back, not each device in a block
        let fingers = order("vc_row", &[("N0", 6), ("N1", 6)]).unwrap();
        assert_eq!(
            devices(&fingers)[1..13],
            ["N0a", "N1a", "N1b", "N0b", "N0b", "N1b", "N1a", "N0a", "N0a", "N1a", "N1b", "N0b"]
        );
        assert_eq!(fingers[0].left, "da");
    }

    #[test]
    fn vc_row_double_n1_is_refused() {
        // two N0 and four N1 fingers a side: one N0a and two N1a fingers in each half-row
        let error = format!("{:#}", order("vc_row", &[("N0", 2), ("N1", 4)]).unwrap_err());
        assert!(error.contains("vc_row") && error.contains("the nets da, xa, xb, db"), "{error}");
    }

    #[test]
    fn p3_row_any_even_count() {
        let array = find("p3_row").unwrap();
        for count in [2, 4, 6, 8, 10] {
            let sizes = [("P3", count)];
            check_row(&order("p3_row", &sizes).unwrap(), array, &sizes);
        }
        let fingers = order("p3_row", &[("P3", 4)]).unwrap();
        assert_eq!(devices(&fingers), ["D", "P3a", "P3a", "P3b", "P3b", "P3b", "P3b", "P3a", "P3a", "D"]);
        assert_eq!(junctions(&fingers), ["t", "xa", "t", "xb", "t", "xb", "t", "xa", "t"]);
    }

    #[test]
    fn mirror_rows_at_every_drawable_count() {
        for (cell, groups) in [
            ("p1p0_row", &["P1", "P0"][..]),
            ("n3_row", &["N3"][..]),
            ("n2_row", &["N2", "NB", "NP"][..]),
            ("p2_row", &["P2", "PB"][..]),
        ] {
            let array = find(cell).unwrap();
            let mut drawn = 0;
            for first in [2, 4, 6, 8, 10] {
                for second in [2, 4, 6, 12] {
                    let sizes: Vec<(&str, u32)> =
                        groups.iter().enumerate().map(|(index, &group)| (group, if index == 0 { first } else { second })).collect();
                    if let Ok(fingers) = order(cell, &sizes) {
                        check_row(&fingers, array, &sizes);
                        drawn += 1;
                    }
                }
            }
            assert!(drawn >= 10, "{cell}: {drawn}");
        }
    }

    #[test]
    fn p1p0_row_interleaves_and_refuses_four_odd_nets() {
        let fingers = order("p1p0_row", &[("P1", 6), ("P0", 12)]).unwrap();
        assert_eq!(
            devices(&fingers)[1..19],
            ["P1b", "P1a", "P1a", "P0a", "P0a", "P0b", "P0b", "P0a", "P0a", "P1b", "P1b", "P0b", "P0b", "P0a", "P0a", "P0b", "P0b", "P1a"]
        );
        // da and db odd: the row ends on db, so its dummies sit opposite the input row's on da
        assert_eq!(fingers[0].left, "db");
        // k = 1 with three fingers a half: da, db, out and ob all odd
        let error = format!("{:#}", order("p1p0_row", &[("P1", 6), ("P0", 6)]).unwrap_err());
        assert!(error.contains("p1p0_row") && error.contains("the nets da, out, db, ob"), "{error}");
    }

    #[test]
    fn closed_mirror_rows_end_on_their_rail() {
        for (cell, sizes) in [
            ("p1p0_row", vec![("P1", 4), ("P0", 8)]),
            ("n3_row", vec![("N3", 4)]),
            ("n2_row", vec![("N2", 8), ("NB", 4), ("NP", 4)]),
            ("p2_row", vec![("P2", 8), ("PB", 4)]),
        ] {
            let array = find(cell).unwrap();
            let fingers = order(cell, &sizes).unwrap();
            assert_eq!((fingers[0].left, fingers[fingers.len() - 1].right), (array.rail, array.rail), "{cell}");
        }
        // an odd P2 count a half ends on the rail and t
        let fingers = order("p2_row", &[("P2", 6), ("PB", 4)]).unwrap();
        assert_eq!(fingers[0].left, "vdd");
    }

    #[test]
    fn diode_net_without_an_inner_column_is_refused() {
        // one P1b finger a half sits at the row's end, between the dummy and P0b
        let error = format!("{:#}", order("p1p0_row", &[("P1", 2), ("P0", 4)]).unwrap_err());
        assert!(error.contains("db is a gate and a diffusion net") && error.contains("P1 needs at least two"), "{error}");
        let fingers = order("p1p0_row", &[("P1", 4), ("P0", 4)]).unwrap();
        let joined: Vec<&str> = diode_columns(&fingers).into_iter().map(|column| fingers[column].left).collect();
        assert!(joined.contains(&"da") && joined.contains(&"db"), "{joined:?}");
        // the input row has no diode net
        assert!(diode_columns(&order("vc_row", &[("N0", 4), ("N1", 2)]).unwrap()).is_empty());
    }

    #[test]
    fn odd_count_a_side_is_refused() {
        let error = format!("{:#}", order("p3_row", &[("P3", 3)]).unwrap_err());
        assert!(error.contains("must be even"), "{error}");
    }

    #[test]
    fn missing_group_is_refused() {
        assert!(order("vc_row", &[("N0", 2)]).is_err());
    }

    const STAR: ArrayDef = ArrayDef {
        cell: "star",
        polarity: Polarity::N,
        links: &[
            link("A", "A", "g", "a", "s"),
            link("B", "B", "g", "b", "s"),
            link("C", "C", "g", "c", "s"),
            link("D", "D", "g", "d", "s"),
        ],
        rail: "s",
        ends: &[],
        ports: &[],
    };

    fn star_row(counts: [u32; 4]) -> Result<Vec<Finger>> {
        let per_side: BTreeMap<&str, u32> = ["A", "B", "C", "D"].into_iter().zip(counts.map(|count| 2 * count)).collect();
        row(&STAR, &per_side)
    }

    /// Centroid of every device within half a finger pitch of the row's centre.
    fn centred(fingers: &[Finger]) {
        let centre = (fingers.len() - 1) as f64 / 2.0;
        for name in ["A", "B", "C", "D"] {
            let places: Vec<usize> = (0..fingers.len()).filter(|&i| fingers[i].device == Some(name)).collect();
            let centroid = places.iter().sum::<usize>() as f64 / places.len() as f64;
            assert!((centroid - centre).abs() <= 0.5, "{name}: {centroid} against {centre}");
        }
    }

    #[test]
    fn star_of_four_drains_in_both_orders() {
        for counts in [[2, 4, 2, 4], [4, 2, 4, 2]] {
            let fingers = star_row(counts).unwrap();
            junctions(&fingers);
            assert_eq!(fingers.len(), 2 * 12 + 2);
            centred(&fingers);
            assert_eq!(fingers[0].left, "s", "a closed trail starts on the rail");
        }
    }

    #[test]
    fn three_odd_nets_are_refused_by_name() {
        let error = format!("{:#}", star_row([1, 1, 1, 2]).unwrap_err());
        assert!(error.contains("the nets a, s, b, c each meet an odd number"), "{error}");
        // the same with the odd devices in another order
        let error = format!("{:#}", star_row([2, 1, 1, 1]).unwrap_err());
        assert!(error.contains("the nets s, b, c, d each meet an odd number"), "{error}");
    }

    #[test]
    fn single_odd_device_walks_an_open_trail() {
        const ONE: ArrayDef = ArrayDef {
            cell: "one",
            polarity: Polarity::N,
            links: &[link("A", "A", "g", "a", "s")],
            rail: "s",
            ends: &[],
            ports: &[],
        };
        let (start, steps) = half_walk(&ONE, &[3]).unwrap();
        assert_eq!(start, 1, "starts on the rail s");
        assert_eq!(steps.iter().map(|step| step.to).collect::<Vec<_>>(), [0, 1, 0]);
        let fingers = row(&ONE, &[("A", 6)].into_iter().collect()).unwrap();
        assert_eq!(junctions(&fingers), ["s", "a", "s", "a", "s", "a", "s"]);
    }

    /// Whether some trail crosses each link of a chain exactly `counts[i]` times, by search.
    fn walk_exists(counts: &[u32]) -> bool {
        fn search(node: usize, left: &mut Vec<u32>) -> bool {
            if left.iter().all(|&count| count == 0) {
                return true;
            }
            for link in [node.wrapping_sub(1), node] {
                if link < left.len() && left[link] > 0 {
                    left[link] -= 1;
                    let next = if link == node { node + 1 } else { node - 1 };
                    let found = search(next, left);
                    left[link] += 1;
                    if found {
                        return true;
                    }
                }
            }
            false
        }
        (0..=counts.len()).any(|start| search(start, &mut counts.to_vec()))
    }

    #[test]
    fn parity_rule_agrees_with_a_search() {
        static LINKS: [Link; 4] = [
            link("L0", "L0", "g", "n0", "n1"),
            link("L1", "L1", "g", "n1", "n2"),
            link("L2", "L2", "g", "n2", "n3"),
            link("L3", "L3", "g", "n3", "n4"),
        ];
        let mut cases = 0;
        for length in 2..=4 {
            let chain = ArrayDef { cell: "chain", polarity: Polarity::N, links: &LINKS[..length], rail: "n0", ends: &[], ports: &[] };
            let mut counts = vec![1u32; length];
            loop {
                let result = half_walk(&chain, &counts);
                assert_eq!(result.is_ok(), walk_exists(&counts), "{counts:?}");
                if let Ok((_, steps)) = result {
                    // every link crossed as often as asked, each step from where the last ended
                    for (index, &count) in counts.iter().enumerate() {
                        assert_eq!(steps.iter().filter(|step| step.link == index).count() as u32, count);
                    }
                    for pair in steps.windows(2) {
                        assert_eq!(pair[0].to, pair[1].from);
                    }
                }
                cases += 1;
                let mut digit = 0;
                while digit < length && counts[digit] == 3 {
                    counts[digit] = 1;
                    digit += 1;
                }
                if digit == length {
                    break;
                }
                counts[digit] += 1;
            }
        }
        assert!(cases > 100);
    }

    #[test]
    fn ports_follow_the_committed_row_schematics() {
        let designs = std::path::PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("designs/sg13g2");
        for array in ARRAYS {
            let text = std::fs::read_to_string(designs.join(format!("{}.spice", array.cell))).unwrap();
            let line = text.lines().find(|line| line.starts_with(".subckt")).unwrap();
            let ports: Vec<&str> = line.split_whitespace().skip(2).collect();
            assert_eq!(ports, array.ports, "{}", array.cell);
        }
    }
}
