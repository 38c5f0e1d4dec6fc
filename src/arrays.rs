//! The amplifier's matched arrays and their finger order.
//!
//! A row is a walk along a chain of diffusion nets: each finger crosses one link of the chain,
//! and neighbouring fingers share the diffusion between them. The first half-row is one walk,
//! and the second half is the same walk mirrored, so every device of the row has its centroid
//! at the row's centre.

use crate::kit::Polarity;
use anyhow::{bail, Result};
use std::collections::BTreeMap;

/// One device of a row: a link between two neighbouring nets of the chain.
#[derive(Debug, Clone, Copy)]
pub struct Link {
    pub device: &'static str,
    pub group: &'static str,
    pub gate: &'static str,
}

#[derive(Debug, Clone)]
pub struct ArrayDef {
    pub cell: &'static str,
    pub polarity: Polarity,
    /// Diffusion nets in chain order; link i joins nets i and i + 1.
    pub chain: &'static [&'static str],
    pub links: &'static [Link],
    /// Net of the guard ring and of the end dummies' gates.
    pub rail: &'static str,
}

pub const ARRAYS: &[ArrayDef] = &[
    ArrayDef {
        cell: "vc_row",
        polarity: Polarity::N,
        chain: &["da", "xa", "vdd", "xb", "db"],
        links: &[
            Link { device: "N0a", group: "N0", gate: "inp" },
            Link { device: "N1a", group: "N1", gate: "inn" },
            Link { device: "N1b", group: "N1", gate: "inp" },
            Link { device: "N0b", group: "N0", gate: "inn" },
        ],
        rail: "vss",
    },
    ArrayDef {
        cell: "p3_row",
        polarity: Polarity::P,
        chain: &["xa", "t", "xb"],
        links: &[
            Link { device: "P3a", group: "P3", gate: "inp" },
            Link { device: "P3b", group: "P3", gate: "inn" },
        ],
        rail: "t",
    },
];

#[cfg(test)]
pub fn find(cell: &str) -> Option<&'static ArrayDef> {
    ARRAYS.iter().find(|array| array.cell == cell)
}

#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Finger {
    /// None for an end dummy.
    pub device: Option<&'static str>,
    pub gate: &'static str,
    pub left: &'static str,
    pub right: &'static str,
}

/// Links crossed by one half-row, given each link's finger count in that half.
///
/// On a chain, a walk from node s to node e crosses the links between s and e an odd number of
/// times and every other link an even number of times. So the links with odd counts must be
/// contiguous, and they fix both ends of the walk. Links outside them are visited by excursions
/// that leave and come back, bouncing on each link as often as it needs.
pub fn half_walk(counts: &[u32]) -> Result<(usize, Vec<usize>)> {
    let links = counts.len();
    if links == 0 || counts.iter().any(|&count| count == 0) {
        bail!("every link needs at least one finger in each half-row, got {counts:?}");
    }
    let odd: Vec<usize> = (0..links).filter(|&link| counts[link] % 2 == 1).collect();
    let (start, end) = match (odd.first(), odd.last()) {
        (Some(&first), Some(&last)) => {
            if odd.len() != last - first + 1 {
                bail!("the links with an odd finger count per half-row ({odd:?} of counts {counts:?}) are not contiguous");
            }
            (first, last + 1)
        }
        _ => (links / 2, links / 2),
    };

    let mut walk = Vec::new();
    let bounce = |link: usize, times: u32, walk: &mut Vec<usize>| {
        for _ in 0..times {
            walk.push(link);
        }
    };
    // left excursion: all but the last crossing of each link on the way out, the last on the way back
    for link in (0..start).rev() {
        bounce(link, if link == 0 { counts[link] } else { counts[link] - 1 }, &mut walk);
    }
    for link in 1..start {
        bounce(link, 1, &mut walk);
    }
    // links between the two ends
    for link in start..end {
        bounce(link, counts[link], &mut walk);
    }
    // right excursion
    for link in end..links {
        bounce(link, if link == links - 1 { counts[link] } else { counts[link] - 1 }, &mut walk);
    }
    for link in (end..links.saturating_sub(1)).rev() {
        bounce(link, 1, &mut walk);
    }
    Ok((start, walk))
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
    let (start, walk) = half_walk(&counts).map_err(|error| {
        let groups: Vec<String> = array
            .links
            .iter()
            .zip(&counts)
            .map(|(link, count)| format!("{} {}", link.device, count))
            .collect();
        error.context(format!(
            "{}: the fingers per half-row ({}) can't be drawn as one shared-diffusion row",
            array.cell,
            groups.join(", ")
        ))
    })?;

    let mut node = start;
    let mut half = Vec::new();
    for &index in &walk {
        let link = &array.links[index];
        let next = if node == index {
            index + 1
        } else if node == index + 1 {
            index
        } else {
            unreachable!("walk leaves the chain")
        };
        half.push(Finger {
            device: Some(link.device),
            gate: link.gate,
            left: array.chain[node],
            right: array.chain[next],
        });
        node = next;
    }

    let mirrored = half.iter().rev().map(|finger| Finger { left: finger.right, right: finger.left, ..finger.clone() });
    let mut fingers: Vec<Finger> = half.iter().cloned().chain(mirrored).collect();
    let first = fingers[0].left;
    let last = fingers[fingers.len() - 1].right;
    fingers.insert(0, Finger { device: None, gate: array.rail, left: first, right: first });
    fingers.push(Finger { device: None, gate: array.rail, left: last, right: last });
    Ok(fingers)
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
        fingers.windows(2).map(|pair| {
            assert_eq!(pair[0].right, pair[1].left, "diffusion shared by two nets");
            pair[0].right
        }).collect()
    }

    fn check_row(fingers: &[Finger], array: &ArrayDef, sizes: &[(&str, u32)]) {
        junctions(fingers);
        // each device joins its own two nets and has its own gate
        for finger in fingers {
            match finger.device {
                Some(name) => {
                    let index = array.links.iter().position(|link| link.device == name).unwrap();
                    let pair = [array.chain[index], array.chain[index + 1]];
                    assert!(pair.contains(&finger.left) && pair.contains(&finger.right) && finger.left != finger.right);
                    assert_eq!(finger.gate, array.links[index].gate);
                }
                None => {
                    assert_eq!(finger.left, finger.right);
                    assert_eq!(finger.gate, array.rail);
                }
            }
        }
        // counts and a common centroid at the row centre
        let centre = (fingers.len() - 1) as f64 / 2.0;
        for link in array.links {
            let places: Vec<usize> = (0..fingers.len()).filter(|&i| fingers[i].device == Some(link.device)).collect();
            let want = sizes.iter().find(|(group, _)| *group == link.group).unwrap().1;
            assert_eq!(places.len() as u32, want, "{}", link.device);
            let centroid = places.iter().sum::<usize>() as f64 / places.len() as f64;
            assert!((centroid - centre).abs() < 1e-9, "{} centroid {centroid} against {centre}", link.device);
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
    fn vc_row_committed_counts() {
        let fingers = order("vc_row", &[("N0", 4), ("N1", 2)]).unwrap();
        assert_eq!(
            devices(&fingers),
            ["D", "N0a", "N0a", "N1a", "N1b", "N0b", "N0b", "N0b", "N0b", "N1b", "N1a", "N0a", "N0a", "D"]
        );
        assert_eq!(fingers[0].left, "xa");
    }

    #[test]
    fn vc_row_double_n1_is_refused() {
        // two N0 and four N1 fingers a side: one N0a and two N1a fingers in each half-row
        let error = format!("{:#}", order("vc_row", &[("N0", 2), ("N1", 4)]).unwrap_err());
        assert!(error.contains("vc_row") && error.contains("not contiguous"), "{error}");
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
    fn odd_count_a_side_is_refused() {
        let error = format!("{:#}", order("p3_row", &[("P3", 3)]).unwrap_err());
        assert!(error.contains("must be even"), "{error}");
    }

    #[test]
    fn missing_group_is_refused() {
        assert!(order("vc_row", &[("N0", 2)]).is_err());
    }

    /// Whether some walk crosses each link of a chain exactly `counts[i]` times, by search.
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
        let mut cases = 0;
        for a in 1..=3 {
            for b in 1..=3 {
                for c in 1..=3 {
                    for d in 1..=3 {
                        for counts in [vec![a, b], vec![a, b, c], vec![a, b, c, d], vec![a, b, b, a]] {
                            assert_eq!(half_walk(&counts).is_ok(), walk_exists(&counts), "{counts:?}");
                            cases += 1;
                        }
                    }
                }
            }
        }
        assert!(cases > 300);
    }

    #[test]
    fn walk_of_chain_ends() {
        assert_eq!(half_walk(&[1, 1]).unwrap(), (0, vec![0, 1]));
        assert_eq!(half_walk(&[2, 2]).unwrap(), (1, vec![0, 0, 1, 1]));
        assert!(half_walk(&[1, 2, 1]).is_err());
        assert!(half_walk(&[0, 1]).is_err());
    }
}
