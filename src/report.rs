//! Specification rows of the locked limits file and the worst corner of each.

use crate::model::{least_margin, margins, Figures, OperatingPoint};
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::fmt::Write as _;
use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
pub struct SpecRow {
    pub name: String,
    pub figure: String,
    pub min: Option<f64>,
    pub max: Option<f64>,
    #[serde(default)]
    pub unit: String,
    #[serde(default)]
    pub stretch: bool,
    /// Conditions such as cload and a vdd other than the corner's
    #[serde(default)]
    pub at: BTreeMap<String, toml::Value>,
    /// A row of the project's signoff configuration, not of the locked limits file
    #[serde(skip)]
    pub own: bool,
}

#[derive(Deserialize)]
struct Limits {
    #[serde(default)]
    spec: Vec<SpecRow>,
}

impl SpecRow {
    /// A row is binding when it is not a stretch row and holds a limit.
    pub fn binding(&self) -> bool {
        !self.stretch && (self.min.is_some() || self.max.is_some())
    }

    /// Whether a value meets the row; a row without a limit is met by any finite value.
    pub fn met(&self, value: f64) -> bool {
        value.is_finite() && self.min.is_none_or(|least| value >= least) && self.max.is_none_or(|greatest| value <= greatest)
    }

    pub fn limit_text(&self) -> String {
        match (self.min, self.max) {
            (Some(least), Some(greatest)) => format!("{least} to {greatest}"),
            (Some(least), None) => format!(">= {least}"),
            (None, Some(greatest)) => format!("<= {greatest}"),
            (None, None) => "none".into(),
        }
    }
}

pub fn spec_rows(limits: &Path) -> Result<Vec<SpecRow>> {
    let text = fs::read_to_string(limits).with_context(|| format!("cannot read limits file {}", limits.display()))?;
    let parsed: Limits = toml::from_str(&text).with_context(|| format!("cannot parse {}", limits.display()))?;
    if parsed.spec.is_empty() {
        bail!("{} has no [[spec]] rows", limits.display());
    }
    for row in &parsed.spec {
        for value in [row.min, row.max].into_iter().flatten() {
            if !value.is_finite() {
                bail!("{}: row {} has a limit that is not finite", limits.display(), row.name);
            }
        }
    }
    Ok(parsed.spec)
}

/// The project's own [[spec]] rows of a signoff configuration; a configuration without any is
/// read as none.
pub fn own_spec_rows(config: &Path) -> Result<Vec<SpecRow>> {
    let text = fs::read_to_string(config).with_context(|| format!("cannot read signoff configuration {}", config.display()))?;
    let parsed: Limits = toml::from_str(&text).with_context(|| format!("cannot parse {}", config.display()))?;
    Ok(parsed.spec.into_iter().map(|row| SpecRow { own: true, ..row }).collect())
}

/// The rows of the locked limits file followed by the project's own rows of the signoff
/// configuration; an own row that the limits file also holds fails.
pub fn all_rows(limits: &Path, config: &Path) -> Result<Vec<SpecRow>> {
    let mut rows = spec_rows(limits)?;
    for own in own_spec_rows(config)? {
        if rows.iter().any(|row| row.name == own.name) {
            bail!("{}: row {} is also in {}", config.display(), own.name, limits.display());
        }
        rows.push(own);
    }
    Ok(rows)
}

/// The corner where a row is closest to failing: the least value for a row with a least
/// limit, the greatest for a row with only a greatest limit. A value that is not finite is
/// the worst of all. Equal values go to the corner whose name sorts first, so the order in
/// which the corners come does not change the answer.
pub fn worst<'a>(row: &SpecRow, values: &[(&'a str, f64)]) -> Option<&'a str> {
    worst_figure(row, values).map(|(corner, _)| corner)
}

/// The worst value of a row with its corner, under the rules of `worst`.
pub fn worst_figure<'a>(row: &SpecRow, values: &[(&'a str, f64)]) -> Option<(&'a str, f64)> {
    extreme(values, row.min.is_none() && row.max.is_some())
}

/// The greatest or least of the values with its corner, under the rules of `worst`.
pub fn extreme<'a>(values: &[(&'a str, f64)], greatest: bool) -> Option<(&'a str, f64)> {
    let badness = |value: f64| -> f64 {
        if !value.is_finite() {
            f64::INFINITY
        } else if greatest {
            value
        } else {
            -value
        }
    };
    let mut best: Option<(&str, f64)> = None;
    for &(corner, value) in values {
        let replaces = match best {
            None => true,
            Some((held, held_value)) => {
                let (score, held_score) = (badness(value), badness(held_value));
                score > held_score || (score == held_score && corner < held)
            }
        };
        if replaces {
            best = Some((corner, value));
        }
    }
    best
}

/// Every row, model figure, node and margin at every corner, with the worst corner of each
/// binding row marked by a star and its verdict.
pub fn model_table(figures: &[Figures], rows: &[SpecRow]) -> String {
    let mut text = String::new();
    let corners: Vec<&str> = figures.iter().map(|figure| figure.corner.as_str()).collect();
    let header = |text: &mut String, title: &str, unit_title: &str| {
        let _ = write!(text, "\n{title:<26}{unit_title:<12}");
        for corner in &corners {
            let _ = write!(text, "{corner:>11}");
        }
    };

    header(&mut text, "row", "unit");
    let _ = writeln!(text, "  {:<12}{:<9}verdict", "limit", "worst");
    let mut misses = Vec::new();
    for row in rows {
        let figure = row.figure.rsplit('.').next().unwrap_or_default();
        let _ = write!(text, "{:<26}{:<12}", row.name, row.unit);
        let reason = if row.at.contains_key("vdd") {
            Some("not modelled: a supply other than the corner's")
        } else if figures.first().is_some_and(|first| first.figure(figure).is_none()) {
            Some("not modelled")
        } else {
            None
        };
        if let Some(reason) = reason {
            let _ = writeln!(text, "{reason}");
            continue;
        }
        let values: Vec<(&str, f64)> =
            figures.iter().map(|item| (item.corner.as_str(), item.figure(figure).expect("checked above"))).collect();
        let worst_corner = worst(row, &values);
        for (corner, value) in &values {
            let star = if Some(*corner) == worst_corner && row.binding() { "*" } else { " " };
            let _ = write!(text, "{:>10}{star}", format!("{value:.2}"));
        }
        let verdict = if !row.binding() {
            "stretch"
        } else if values.iter().all(|(_, value)| row.met(*value)) {
            "met"
        } else {
            for (corner, value) in &values {
                if !row.met(*value) {
                    misses.push(format!("{} = {value:.2} {} at {corner}, limit {}", row.name, row.unit, row.limit_text()));
                }
            }
            "miss"
        };
        let _ = writeln!(text, "  {:<12}{:<9}{verdict}", row.limit_text(), worst_corner.unwrap_or("-"));
    }

    header(&mut text, "model figure", "unit");
    text.push('\n');
    let lines: [(&str, &str, fn(&Figures) -> f64); 12] = [
        ("eq. 1 VC gain", "V/V", |item| item.eq1_avc),
        ("eq. 1, N0 pair removed", "V/V", |item| item.vc_only.as_ref().map_or(f64::NAN, |vc| vc.eq1_avc)),
        ("eq. 2 VC gain", "V/V", |item| item.eq2_avc),
        ("loaded VC gain", "V/V", |item| item.loaded_avc),
        ("eq. 3 pole at xa", "MHz", |item| item.eq3_pole_hz * 1e-6),
        ("eq. 4 VC noise", "nV/rtHz", |item| item.eq4_vn2.sqrt() * 1e9),
        ("eq. 6 gain, loaded", "V/V", |item| item.eq6_gain),
        ("pole at da", "MHz", |item| item.pole_da_hz * 1e-6),
        ("pole at ob", "MHz", |item| item.pole_ob_hz * 1e-6),
        ("stack below vcm", "mV", |item| item.lower_half_v * 1e3),
        ("stack above vcm", "mV", |item| item.upper_half_v * 1e3),
        ("flicker corner, input", "kHz", |item| item.flicker_corner_hz * 1e-3),
    ];
    for (name, unit, value) in lines {
        let _ = write!(text, "{name:<26}{unit:<12}");
        for item in figures {
            let _ = write!(text, "{:>11}", format!("{:.3}", value(item)));
        }
        text.push('\n');
    }

    header(&mut text, "node", "unit");
    text.push('\n');
    let nodes: [(&str, fn(&Figures) -> f64); 8] = [
        ("nbias", |item| item.op.nodes.nbias),
        ("pbias", |item| item.op.nodes.pbias),
        ("t", |item| item.op.nodes.t),
        ("xa", |item| item.op.nodes.xa),
        ("da", |item| item.op.nodes.da),
        ("ob", |item| item.op.nodes.ob),
        ("out", |item| item.op.nodes.out),
        ("xa, N0 pair removed", |item| item.vc_only.as_ref().map_or(f64::NAN, |vc| vc.op.nodes.xa)),
    ];
    for (name, value) in nodes {
        let _ = write!(text, "{name:<26}{:<12}", "V");
        for item in figures {
            let _ = write!(text, "{:>11}", format!("{:.4}", value(item)));
        }
        text.push('\n');
    }

    header(&mut text, "device current", "unit");
    text.push('\n');
    let names: Vec<&str> = figures.first().map(|item| item.op.devices.keys().copied().collect()).unwrap_or_default();
    for name in &names {
        let _ = write!(text, "{name:<26}{:<12}", "uA");
        for item in figures {
            let _ = write!(text, "{:>11}", format!("{:.3}", item.op.devices[name].row.id * 1e6));
        }
        text.push('\n');
    }

    header(&mut text, "saturation margin", "unit");
    text.push('\n');
    for name in &names {
        let _ = write!(text, "{name:<26}{:<12}", "mV");
        for item in figures {
            let _ = write!(text, "{:>11}", format!("{:.1}", item.op.devices[name].margin() * 1e3));
        }
        text.push('\n');
    }
    let points: Vec<(&str, &OperatingPoint)> = figures.iter().map(|item| (item.corner.as_str(), &item.op)).collect();
    if let Some((name, corner, margin)) = least_margin(&points) {
        let _ = writeln!(text, "least saturation margin: {name} at {corner}, {:.1} mV", margin * 1e3);
    }
    for item in figures {
        for (name, margin) in margins(&item.op) {
            if margin < 0.0 {
                misses.push(format!("{name} out of saturation at {}: VDS is {:.1} mV under Vdsat", item.corner, -margin * 1e3));
            }
        }
    }

    text.push('\n');
    if misses.is_empty() {
        let _ = writeln!(text, "predicted misses: none");
    } else {
        let _ = writeln!(text, "predicted misses: {}", misses.len());
        for miss in misses {
            let _ = writeln!(text, "  {miss}");
        }
    }
    text
}

/// row,corner,value lines of every row that the model predicts at the corner's own supply.
pub fn model_csv(figures: &[Figures], rows: &[SpecRow]) -> String {
    let mut text = String::from("row,corner,value\n");
    for row in rows {
        if row.at.contains_key("vdd") {
            continue;
        }
        let figure = row.figure.rsplit('.').next().unwrap_or_default();
        for item in figures {
            if let Some(value) = item.figure(figure) {
                let _ = writeln!(text, "{},{},{value}", row.name, item.corner);
            }
        }
    }
    text
}

/// One figure of signoff's spec output (build/signoff/NAME/spec/values.csv): the row, where it
/// was taken (corner and conditions, or a sample), its value, unit and netlist.
#[derive(Debug, Clone)]
pub struct Measured {
    pub row: String,
    pub place: String,
    pub value: f64,
    pub unit: String,
    pub netlist: String,
}

#[derive(Deserialize)]
struct MeasuredRecord {
    row: String,
    #[serde(rename = "where")]
    place: String,
    value: String,
    unit: String,
    netlist: String,
}

/// Reads signoff's values.csv. A missing column, a short line or a value that is not a number
/// fails with the file and line; a value written as NaN is kept, and its row counts as missed.
pub fn read_measured(path: &Path) -> Result<Vec<Measured>> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read signoff's figures {}", path.display()))?;
    let mut reader = csv::ReaderBuilder::new().from_reader(text.as_bytes());
    let headers = reader.headers().with_context(|| format!("{}: cannot read the header", path.display()))?.clone();
    for column in ["row", "where", "value", "unit", "netlist"] {
        if !headers.iter().any(|header| header == column) {
            bail!("{}: no column '{column}' in the header", path.display());
        }
    }
    let mut measured = Vec::new();
    for (index, record) in reader.deserialize::<MeasuredRecord>().enumerate() {
        let line = index + 2;
        let record = record.with_context(|| format!("{}:{line}: cannot read the line", path.display()))?;
        let value = match record.value.trim() {
            "nan" | "NaN" => f64::NAN,
            text => text.parse::<f64>().ok().filter(|value| value.is_finite()).with_context(|| {
                format!("{}:{line}: row {}: value '{}' is not a number", path.display(), record.row, record.value)
            })?,
        };
        measured.push(Measured { row: record.row, place: record.place, value, unit: record.unit, netlist: record.netlist });
    }
    if measured.is_empty() {
        bail!("{} holds no figure", path.display());
    }
    Ok(measured)
}

/// Signoff's figures as one line a spec row: for a row with a limit its worst figure, where it
/// was taken and whether every figure meets the limit; for a row without one the span of its
/// figures. Every figure must belong to a row, and every row must have a figure.
/// A row's kind in the reports: stretch, the project's own, or binding.
pub fn row_kind(row: &SpecRow) -> &'static str {
    if row.stretch {
        "stretch"
    } else if row.own {
        "own"
    } else {
        "binding"
    }
}

/// A figure with its unit, or "not a number".
pub fn show_value(value: f64, unit: &str) -> String {
    if value.is_finite() {
        format!("{value:.4} {unit}")
    } else {
        "not a number".into()
    }
}

/// "met", or how many of the figures fall outside a row with a limit.
pub fn limit_state(row: &SpecRow, values: &[f64]) -> String {
    let outside = values.iter().filter(|value| !row.met(**value)).count();
    if outside == 0 {
        "met".to_string()
    } else {
        format!("missed, {outside} of {} outside", values.len())
    }
}

pub fn signoff_table(rows: &[SpecRow], measured: &[Measured]) -> Result<String> {
    for figure in measured {
        if !rows.iter().any(|row| row.name == figure.row) {
            bail!("signoff's figures name row '{}', which no [[spec]] row holds", figure.row);
        }
    }
    let mut text = String::from("| row | kind | limit | worst | where | figures | state |\n|---|---|---|---|---|---|---|\n");
    for row in rows {
        let figures: Vec<&Measured> = measured.iter().filter(|figure| figure.row == row.name).collect();
        if figures.is_empty() {
            bail!("no figure of signoff for row '{}'", row.name);
        }
        let unit = if row.unit.is_empty() { figures[0].unit.clone() } else { row.unit.clone() };
        let mut netlists: Vec<&str> = figures.iter().map(|figure| figure.netlist.as_str()).collect();
        netlists.sort_unstable();
        netlists.dedup();
        let kind = format!("{}, {}", row_kind(row), netlists.join(" and "));
        let pairs: Vec<(&str, f64)> = figures.iter().map(|figure| (figure.place.as_str(), figure.value)).collect();
        let show = |value: f64| show_value(value, &unit);
        if row.min.is_none() && row.max.is_none() {
            let least = extreme(&pairs, false).context("a row with figures has a least one")?;
            let greatest = extreme(&pairs, true).context("a row with figures has a greatest one")?;
            let _ = writeln!(
                text,
                "| {} | {kind} | none | | | {} | from {} ({}) to {} ({}) |",
                row.name, figures.len(), show(least.1), least.0, show(greatest.1), greatest.0
            );
            continue;
        }
        let (place, value) =
            extreme(&pairs, row.min.is_none() && row.max.is_some()).context("a row with figures has a worst one")?;
        let values: Vec<f64> = pairs.iter().map(|(_, value)| *value).collect();
        let state = limit_state(row, &values);
        let _ = writeln!(
            text,
            "| {} | {kind} | {} {unit} | {} | {place} | {} | {state} |",
            row.name, row.limit_text(), show(value), figures.len()
        );
    }
    Ok(text)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn row(min: Option<f64>, max: Option<f64>) -> SpecRow {
        SpecRow { name: "x".into(), figure: "ac.x".into(), min, max, unit: String::new(), stretch: false, at: BTreeMap::new(), own: false }
    }

    fn figure(row: &str, place: &str, value: f64) -> Measured {
        Measured { row: row.into(), place: place.into(), value, unit: "dB".into(), netlist: "schematic".into() }
    }

    fn named(name: &str, min: Option<f64>, max: Option<f64>) -> SpecRow {
        SpecRow { name: name.into(), ..row(min, max) }
    }

    #[test]
    fn signoff_worst_in_both_orders() {
        let rows = [named("dc_gain", Some(38.0), None), named("supply_current", None, Some(250.0)), named("thd", None, None)];
        let forward = [
            figure("dc_gain", "tt", 41.0), figure("dc_gain", "ss_hot", 39.2), figure("dc_gain", "ff_cold", 40.5),
            figure("supply_current", "tt", 210.0), figure("supply_current", "ff_cold", 231.0), figure("supply_current", "sf", 220.0),
            figure("thd", "tt", -80.0), figure("thd", "sf", -72.5), figure("thd", "fs", -91.0),
        ];
        let mut backward = forward.clone();
        backward.reverse();
        let table = signoff_table(&rows, &forward).unwrap();
        assert_eq!(table, signoff_table(&rows, &backward).unwrap());
        assert!(table.contains("| dc_gain | binding, schematic | >= 38 dB | 39.2000 dB | ss_hot | 3 | met |"), "{table}");
        assert!(table.contains("| supply_current | binding, schematic | <= 250 dB | 231.0000 dB | ff_cold | 3 | met |"), "{table}");
        assert!(table.contains("| thd | binding, schematic | none | | | 3 | from -91.0000 dB (fs) to -72.5000 dB (sf) |"), "{table}");
    }

    #[test]
    fn signoff_figures_just_past_each_limit() {
        let rows = [named("dc_gain", Some(38.0), None), named("supply_current", None, Some(250.0))];
        let on = [figure("dc_gain", "tt", 38.0), figure("supply_current", "tt", 250.0)];
        let past = [figure("dc_gain", "tt", 37.999), figure("dc_gain", "sf", 39.0), figure("supply_current", "tt", 250.001)];
        let table = signoff_table(&rows, &on).unwrap();
        assert_eq!(table.matches("| met |").count(), 2, "{table}");
        let table = signoff_table(&rows, &past).unwrap();
        assert!(table.contains("| 37.9990 dB | tt | 2 | missed, 1 of 2 outside |"), "{table}");
        assert!(table.contains("| 250.0010 dB | tt | 1 | missed, 1 of 1 outside |"), "{table}");
        let nan = [figure("dc_gain", "tt", 41.0), figure("dc_gain", "sf", f64::NAN), figure("supply_current", "tt", 1.0)];
        let table = signoff_table(&rows, &nan).unwrap();
        assert!(table.contains("| not a number | sf | 2 | missed, 1 of 2 outside |"), "{table}");
    }

    #[test]
    fn signoff_rows_and_figures_must_match() {
        let rows = [named("dc_gain", Some(38.0), None), named("gbw", Some(20.0), None)];
        let error = signoff_table(&rows, &[figure("dc_gain", "tt", 40.0)]).unwrap_err();
        assert!(format!("{error:#}").contains("no figure of signoff for row 'gbw'"), "{error:#}");
        let error = signoff_table(&rows[..1], &[figure("dc_gain", "tt", 40.0), figure("gbw", "tt", 25.0)]).unwrap_err();
        assert!(format!("{error:#}").contains("row 'gbw', which no [[spec]] row holds"), "{error:#}");
    }

    #[test]
    fn garbled_values_fail() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/report");
        let good = read_measured(&root.join("values.csv")).unwrap();
        assert_eq!(good.len(), 6);
        assert_eq!(good[1].place, "ss_hot cload=5e-12, sigma of 30 samples");
        for (file, message) in [
            ("absent.csv", "cannot read signoff's figures"),
            ("no_value_column.csv", "no column 'value'"),
            ("values_not_a_number.csv", "values_not_a_number.csv:3: row gbw: value '2O.5' is not a number"),
            ("short_line.csv", "short_line.csv:3: cannot read the line"),
            ("header_only.csv", "holds no figure"),
        ] {
            let error = read_measured(&root.join(file)).unwrap_err();
            assert!(format!("{error:#}").contains(message), "{file}: {error:#}");
        }
    }

    #[test]
    fn least_value_is_worst_for_a_least_limit_in_both_orders() {
        let gain = row(Some(38.0), None);
        assert_eq!(worst(&gain, &[("tt", 41.0), ("ss_hot", 39.5), ("ff_cold", 40.0)]), Some("ss_hot"));
        assert_eq!(worst(&gain, &[("ff_cold", 40.0), ("ss_hot", 39.5), ("tt", 41.0)]), Some("ss_hot"));
    }

    #[test]
    fn greatest_value_is_worst_for_a_greatest_limit_in_both_orders() {
        let current = row(None, Some(250.0));
        assert_eq!(worst(&current, &[("tt", 210.0), ("ff_cold", 231.0)]), Some("ff_cold"));
        assert_eq!(worst(&current, &[("ff_cold", 231.0), ("tt", 210.0)]), Some("ff_cold"));
    }

    #[test]
    fn ties_and_missing_values() {
        let gain = row(Some(38.0), None);
        assert_eq!(worst(&gain, &[("tt", 39.0), ("sf", 39.0)]), Some("sf"));
        assert_eq!(worst(&gain, &[("sf", 39.0), ("tt", 39.0)]), Some("sf"));
        assert_eq!(worst(&gain, &[("tt", 39.0), ("fs", f64::NAN), ("sf", 20.0)]), Some("fs"));
        assert_eq!(worst(&gain, &[]), None);
    }

    #[test]
    fn limits_just_past_each_edge() {
        let gain = row(Some(38.0), None);
        assert!(gain.met(38.0));
        assert!(!gain.met(37.999));
        let current = row(None, Some(250.0));
        assert!(current.met(250.0));
        assert!(!current.met(250.001));
        assert!(!current.met(f64::NAN));
    }

    #[test]
    fn locked_rows_are_read_and_garbled_files_fail() {
        let root = PathBuf::from(env!("CARGO_MANIFEST_DIR"));
        let rows = spec_rows(&root.join("signoff/ota_sg13g2.limits.toml")).unwrap();
        let binding: Vec<&str> = rows.iter().filter(|row| row.binding()).map(|row| row.name.as_str()).collect();
        assert_eq!(binding, ["dc_gain", "gbw", "phase_margin", "supply_current", "offset_sigma", "output_range"]);
        assert!(spec_rows(&root.join("tests/cases/model/absent.limits.toml")).is_err());
        let error = spec_rows(&root.join("tests/cases/model/garbled.limits.toml")).unwrap_err();
        assert!(format!("{error:#}").contains("cannot parse"), "{error:#}");
    }
}
