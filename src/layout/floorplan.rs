//! The top cell's floorplan: the rows from top to bottom, the gap under each and the rule that
//! sets it, and the order of the Metal3 columns about the axis.

use crate::kit::Polarity;
use crate::layout::arrays::{ArrayDef, ARRAYS};
use crate::layout::rules::{to_nm, Rules};
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::fs;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RowEntry {
    pub cell: String,
    /// Space from this row's box to the next row's box; none under the last row
    pub gap_um: Option<f64>,
    pub rule: Option<String>,
    /// Nets whose Metal2 tracks lie nearest under the row, nearest first
    #[serde(default)]
    pub tracks: Vec<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Columns {
    pub width_um: f64,
    pub supply_width_um: f64,
    pub pin_length_um: f64,
    pub axis: Option<String>,
    /// From the axis outward, the left column first
    pub pairs: Vec<[String; 2]>,
    pub supplies: Vec<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Pins {
    pub top: Vec<String>,
    pub bottom: Vec<String>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Floorplan {
    pub row: Vec<RowEntry>,
    pub columns: Columns,
    pub pins: Pins,
    /// Pairs whose two sides the rows' track orders are chosen to load equally
    #[serde(default)]
    pub balance: Vec<[String; 2]>,
}

/// A row of the floorplan with its gap in nm.
#[derive(Debug, Clone)]
pub struct PlacedRow {
    pub array: &'static ArrayDef,
    pub gap: i64,
}

/// The rule key that sets the space between two rows, and why.
pub fn gap_rule(upper: &ArrayDef, lower: &ArrayDef) -> (&'static str, String) {
    match (upper.polarity, lower.polarity) {
        (Polarity::P, Polarity::P) if upper.rail == lower.rail => ("nwell_space", format!("n-wells both on {}", upper.rail)),
        (Polarity::P, Polarity::P) => ("nwell_space_other_net", format!("n-wells on {} and {}", upper.rail, lower.rail)),
        (Polarity::N, Polarity::N) => ("pimplant_space", "p-implant of two substrate tap rings".into()),
        _ => ("nwell_ptap_space", "n-well to a substrate tap ring".into()),
    }
}

impl Floorplan {
    /// A row's track order with the two sides of every balanced pair exchanged.
    pub fn swapped_tracks_of(&self, cell: &str) -> Vec<String> {
        self.tracks_of(cell)
            .iter()
            .map(|net| {
                let other = self.balance.iter().find_map(|[a, b]| if net == a { Some(b) } else if net == b { Some(a) } else { None });
                other.unwrap_or(net).clone()
            })
            .collect()
    }

    /// The nets that the floorplan puts nearest under a row, nearest first.
    pub fn tracks_of(&self, cell: &str) -> &[String] {
        self.row.iter().find(|entry| entry.cell == cell).map(|entry| entry.tracks.as_slice()).unwrap_or(&[])
    }

    pub fn load(path: &Path) -> Result<Floorplan> {
        let text = fs::read_to_string(path).with_context(|| format!("cannot read floorplan {}", path.display()))?;
        toml::from_str(&text).with_context(|| format!("cannot parse floorplan {}", path.display()))
    }

    /// The rows in order with their gaps, each gap held to the rule between its two rows.
    pub fn rows(&self, rules: &Rules) -> Result<Vec<PlacedRow>> {
        let mut rows: Vec<PlacedRow> = Vec::new();
        for (index, entry) in self.row.iter().enumerate() {
            let Some(array) = ARRAYS.iter().find(|array| array.cell == entry.cell) else {
                let known: Vec<&str> = ARRAYS.iter().map(|array| array.cell).collect();
                bail!("floorplan: unknown row '{}'; the rows are {}", entry.cell, known.join(", "));
            };
            if rows.iter().any(|row| row.array.cell == entry.cell) {
                bail!("floorplan: row '{}' is listed twice", entry.cell);
            }
            let last = index + 1 == self.row.len();
            let gap = match (&entry.gap_um, &entry.rule, last) {
                (None, None, true) => 0,
                (_, _, true) => bail!("floorplan: the last row, {}, has no row under it, so it takes no gap", entry.cell),
                (Some(gap_um), Some(rule), false) => {
                    let lower = ARRAYS.iter().find(|array| array.cell == self.row[index + 1].cell);
                    let Some(lower) = lower else {
                        bail!("floorplan: unknown row '{}'", self.row[index + 1].cell);
                    };
                    let (key, why) = gap_rule(array, lower);
                    let name = &rules.rule_names[key];
                    if rule != name {
                        bail!("floorplan: the gap under {} is set by {name} ({why}), not by {rule}", entry.cell);
                    }
                    let gap = to_nm(*gap_um, &format!("gap under {}", entry.cell), rules.grid)?;
                    let least = rule_value(rules, key);
                    if gap < least {
                        bail!(
                            "floorplan: the gap under {} is {gap_um} um, under the {} um of {name} ({why})",
                            entry.cell,
                            least as f64 / 1000.0
                        );
                    }
                    gap
                }
                _ => bail!("floorplan: the gap under {} needs both gap_um and the rule that sets it", entry.cell),
            };
            rows.push(PlacedRow { array, gap });
        }
        let missing: Vec<&str> = ARRAYS.iter().map(|array| array.cell).filter(|cell| !self.row.iter().any(|row| row.cell == *cell)).collect();
        if !missing.is_empty() {
            bail!("floorplan: rows left out: {}", missing.join(", "));
        }
        Ok(rows)
    }

    /// Length of a pin at the column's end, in nm.
    pub fn pin_length(&self, rules: &Rules) -> Result<i64> {
        to_nm(self.columns.pin_length_um, "pin length", rules.grid)
    }

    /// Every pin names a column and stands in one list only.
    pub fn check_pins(&self) -> Result<()> {
        let columns: Vec<&String> = self.columns.pairs.iter().flatten().chain(&self.columns.axis).collect();
        for net in self.pins.top.iter().chain(&self.pins.bottom) {
            if !columns.contains(&net) {
                bail!("floorplan: pin {net} has no column");
            }
        }
        if let Some(net) = self.pins.top.iter().find(|net| self.pins.bottom.contains(net)) {
            bail!("floorplan: pin {net} is at both the top and the bottom edge");
        }
        Ok(())
    }

    /// Each column's net and centre in nm from the axis, left to right, with its width.
    pub fn column_slots(&self, rules: &Rules) -> Result<Vec<(String, i64, i64)>> {
        let columns = &self.columns;
        let grid = rules.grid;
        let width = to_nm(columns.width_um, "column width", 2 * grid)?;
        let supply_width = to_nm(columns.supply_width_um, "supply column width", 2 * grid)?;
        let width_of = |net: &str| if columns.supplies.iter().any(|supply| supply == net) { supply_width } else { width };

        // every column keeps the wide-metal space, which the supply columns need beside them
        let space = rules.metal3_wide_space;
        let mut right: Vec<(String, i64, i64)> = Vec::new();
        let mut left: Vec<(String, i64, i64)> = Vec::new();
        let mut edge = match &columns.axis {
            Some(net) => width_of(net) / 2,
            None => -space / 2,
        };
        for [left_net, right_net] in &columns.pairs {
            let pair_width = width_of(left_net).max(width_of(right_net));
            let centre = edge + space + pair_width / 2;
            if centre % grid != 0 {
                bail!("floorplan: column centre {centre} nm is off the {grid} nm grid");
            }
            left.push((left_net.clone(), -centre, width_of(left_net)));
            right.push((right_net.clone(), centre, width_of(right_net)));
            edge = centre + pair_width / 2;
        }
        let mut slots: Vec<(String, i64, i64)> = left.into_iter().rev().collect();
        if let Some(net) = &columns.axis {
            slots.push((net.clone(), 0, width_of(net)));
        }
        slots.extend(right);
        Ok(slots)
    }
}

fn rule_value(rules: &Rules, key: &str) -> i64 {
    match key {
        "nwell_space" => rules.nwell_space,
        "nwell_space_other_net" => rules.nwell_space_other_net,
        "pimplant_space" => rules.pimplant_space,
        "nwell_ptap_space" => rules.nwell_ptap_space,
        _ => unreachable!("gap_rule gives only these keys"),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn rules() -> Rules {
        Rules::load(&root().join("kits/sg13g2/rules.toml")).unwrap()
    }

    fn committed() -> String {
        fs::read_to_string(root().join("designs/sg13g2/floorplan.toml")).unwrap()
    }

    fn rows(text: &str) -> Result<Vec<PlacedRow>> {
        let floorplan: Floorplan = toml::from_str(text)?;
        floorplan.rows(&rules())
    }

    #[test]
    fn committed_floorplan_holds_every_row_once() {
        let placed = rows(&committed()).unwrap();
        assert_eq!(placed.len(), ARRAYS.len());
        assert_eq!(placed.last().unwrap().gap, 0);
    }

    #[test]
    fn gap_just_under_its_rule_fails() {
        let text = committed().replacen("gap_um = 1.80", "gap_um = 1.795", 1);
        let error = format!("{:#}", rows(&text).unwrap_err());
        assert!(error.contains("under the 1.8 um of NW.b1"), "{error}");
    }

    #[test]
    fn wrong_rule_unknown_row_and_row_left_out_fail() {
        let text = committed().replacen("rule = \"NW.b1\"", "rule = \"NW.b\"", 1);
        assert!(format!("{:#}", rows(&text).unwrap_err()).contains("set by NW.b1"));
        let text = committed().replace("cell = \"n3_row\"", "cell = \"n4_row\"");
        assert!(format!("{:#}", rows(&text).unwrap_err()).contains("unknown row 'n4_row'"));
        let floorplan: Floorplan = toml::from_str(&committed()).unwrap();
        let mut short = floorplan.clone();
        short.row.retain(|row| row.cell != "vc_row");
        assert!(format!("{:#}", short.rows(&rules()).unwrap_err()).contains("rows left out: vc_row"));
    }

    #[test]
    fn gap_rules_in_both_orders() {
        let find = |cell: &str| ARRAYS.iter().find(|array| array.cell == cell).unwrap();
        assert_eq!(gap_rule(find("p2_row"), find("p3_row")).0, "nwell_space_other_net");
        assert_eq!(gap_rule(find("p3_row"), find("p2_row")).0, "nwell_space_other_net");
        assert_eq!(gap_rule(find("p2_row"), find("p1p0_row")).0, "nwell_space");
        assert_eq!(gap_rule(find("p1p0_row"), find("vc_row")).0, "nwell_ptap_space");
        assert_eq!(gap_rule(find("vc_row"), find("p1p0_row")).0, "nwell_ptap_space");
        assert_eq!(gap_rule(find("vc_row"), find("n2_row")).0, "pimplant_space");
    }

    #[test]
    fn swapped_tracks_exchange_each_balanced_pair() {
        let floorplan: Floorplan = toml::from_str(&committed()).unwrap();
        assert_eq!(floorplan.tracks_of("vc_row"), ["da", "db", "xb", "vdd", "xa", "vss"].map(String::from));
        assert_eq!(floorplan.swapped_tracks_of("vc_row"), ["db", "da", "xa", "vdd", "xb", "vss"].map(String::from));
        assert_eq!(floorplan.swapped_tracks_of("n3_row"), floorplan.tracks_of("n3_row"));
        assert!(floorplan.tracks_of("no_row").is_empty());
    }

    #[test]
    fn columns_mirror_about_the_axis() {
        let floorplan: Floorplan = toml::from_str(&committed()).unwrap();
        let slots = floorplan.column_slots(&rules()).unwrap();
        for [left, right] in &floorplan.columns.pairs {
            let x_left = slots.iter().find(|(net, x, _)| net == left && *x < 0).unwrap().1;
            let x_right = slots.iter().find(|(net, x, _)| net == right && *x > 0).unwrap().1;
            assert_eq!(x_left, -x_right, "{left} {right}");
        }
        for pair in slots.windows(2) {
            let gap = (pair[1].1 - pair[1].2 / 2) - (pair[0].1 + pair[0].2 / 2);
            assert!(gap >= rules().metal3_wide_space, "{pair:?}");
        }
    }
}
