//! Wiring capacitance of an extracted netlist, and each spec row's worst figure on the schematic
//! beside its worst figure after extraction.

use crate::report::{self, Measured, SpecRow};
use crate::{files, kit};
use anyhow::{bail, Context, Result};
use std::collections::BTreeSet;
use std::fmt::Write as _;
use std::fs;
use std::path::Path;

/// The nets whose capacitances are compared, a pair a line.
pub const PAIRS: [(&str, &str); 3] = [("xa", "xb"), ("da", "db"), ("inp", "inn")];

#[derive(Debug, Clone)]
pub struct Capacitor {
    pub first: String,
    pub second: String,
    pub farads: f64,
}

/// The capacitors and node names of one extracted netlist, names in lower case.
#[derive(Debug)]
pub struct Extracted {
    origin: String,
    nodes: BTreeSet<String>,
    pub capacitors: Vec<Capacitor>,
}

pub fn read_netlist(path: &Path) -> Result<Extracted> {
    let text = fs::read_to_string(path).with_context(|| format!("cannot read extracted netlist {}", path.display()))?;
    parse_netlist(&text, &path.display().to_string())
}

/// Reads Magic's SPICE: continuation lines are joined and comments dropped, every C line must be
/// `Cname node node value`, and at most one subcircuit may be defined, since net names are only
/// unique within one.
pub fn parse_netlist(text: &str, origin: &str) -> Result<Extracted> {
    let mut lines: Vec<(usize, String)> = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let line = without_comment(raw).trim();
        if line.is_empty() || line.starts_with('*') {
            continue;
        }
        if let Some(rest) = line.strip_prefix('+') {
            match lines.last_mut() {
                Some((_, held)) => {
                    held.push(' ');
                    held.push_str(rest);
                }
                None => bail!("{origin}:{}: continuation line with no line before it", index + 1),
            }
            continue;
        }
        lines.push((index + 1, line.to_string()));
    }

    let mut nodes = BTreeSet::new();
    let mut capacitors = Vec::new();
    let mut subcircuits = 0;
    for (number, line) in &lines {
        let words: Vec<&str> = line.split_whitespace().collect();
        let first = words[0].to_ascii_lowercase();
        if first == ".subckt" {
            subcircuits += 1;
            nodes.extend(words.iter().skip(2).filter(|word| !word.contains('=')).map(|word| word.to_ascii_lowercase()));
            continue;
        }
        if first.starts_with('.') {
            continue;
        }
        if first.starts_with('c') {
            if words.len() != 4 {
                bail!("{origin}:{number}: capacitor line '{line}' is not 'Cname node node value'");
            }
            let farads = spice_number(words[3])
                .with_context(|| format!("{origin}:{number}: capacitor {}: value '{}' is not a number", words[0], words[3]))?;
            capacitors.push(Capacitor { first: words[1].to_ascii_lowercase(), second: words[2].to_ascii_lowercase(), farads });
        }
        nodes.extend(words.iter().skip(1).filter(|word| !word.contains('=')).map(|word| word.to_ascii_lowercase()));
    }
    if subcircuits > 1 {
        bail!("{origin}: {subcircuits} subcircuits, where a flat extracted netlist holds one");
    }
    if capacitors.is_empty() {
        bail!("{origin}: no capacitor, so no wiring was extracted");
    }
    Ok(Extracted { origin: origin.to_string(), nodes, capacitors })
}

/// An inline comment starts at a '$' or ';' that follows a blank.
fn without_comment(line: &str) -> &str {
    let mut previous = ' ';
    for (index, character) in line.char_indices() {
        if (character == '$' || character == ';') && previous.is_whitespace() {
            return &line[..index];
        }
        previous = character;
    }
    line
}

/// A SPICE number with an optional scale letter (meg, t, g, k, m, u, n, p, f) and an optional F
/// after it; anything else after the digits is refused.
pub fn spice_number(word: &str) -> Option<f64> {
    let bytes = word.as_bytes();
    let mut end = usize::from(matches!(bytes.first(), Some(b'+' | b'-')));
    let digits = end;
    while end < bytes.len() && (bytes[end].is_ascii_digit() || bytes[end] == b'.') {
        end += 1;
    }
    if !bytes[digits..end].iter().any(u8::is_ascii_digit) {
        return None;
    }
    if end < bytes.len() && matches!(bytes[end], b'e' | b'E') {
        let mut exponent = end + 1;
        if exponent < bytes.len() && matches!(bytes[exponent], b'+' | b'-') {
            exponent += 1;
        }
        let exponent_digits = exponent;
        while exponent < bytes.len() && bytes[exponent].is_ascii_digit() {
            exponent += 1;
        }
        if exponent > exponent_digits {
            end = exponent;
        }
    }
    let mantissa: f64 = word[..end].parse().ok()?;
    let suffix = word[end..].to_ascii_lowercase();
    let (scale, unit) = if let Some(rest) = suffix.strip_prefix("meg") {
        (1e6, rest)
    } else {
        let scale = match suffix.chars().next() {
            None => 1.0,
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            Some(_) => return None,
        };
        (scale, suffix.get(1..).unwrap_or_default())
    };
    if !unit.is_empty() && unit != "f" {
        return None;
    }
    Some(mantissa * scale).filter(|value| value.is_finite())
}

/// Whether a node is a piece of a net: the net itself, or NET__ and Magic's suffix.
fn on(node: &str, net: &str) -> bool {
    node.strip_prefix(net).is_some_and(|rest| rest.is_empty() || rest.starts_with("__"))
}

impl Extracted {
    fn known(&self, net: &str) -> Result<String> {
        let net = net.to_ascii_lowercase();
        if !self.nodes.iter().any(|node| on(node, &net)) {
            bail!("{}: no net '{net}'", self.origin);
        }
        Ok(net)
    }

    /// Total wiring capacitance of a net in F: every capacitor with exactly one end on one of its
    /// pieces. A net with no capacitor at all fails, because a zero here means a netlist without
    /// wiring rather than a net without any.
    pub fn capacitance(&self, net: &str) -> Result<f64> {
        let net = self.known(net)?;
        let touching: Vec<&Capacitor> =
            self.capacitors.iter().filter(|capacitor| on(&capacitor.first, &net) != on(&capacitor.second, &net)).collect();
        if touching.is_empty() {
            bail!("{}: net '{net}' has no wiring capacitor", self.origin);
        }
        Ok(touching.iter().map(|capacitor| capacitor.farads).sum())
    }

    /// Capacitance in F between two nets; two nets that never face each other couple by 0 F.
    pub fn coupling(&self, first: &str, second: &str) -> Result<f64> {
        let (first, second) = (self.known(first)?, self.known(second)?);
        if on(&first, &second) || on(&second, &first) {
            bail!("{}: '{first}' and '{second}' are pieces of one net", self.origin);
        }
        let joins = |capacitor: &&Capacitor| {
            (on(&capacitor.first, &first) && on(&capacitor.second, &second))
                || (on(&capacitor.first, &second) && on(&capacitor.second, &first))
        };
        // a fold from +0, since an empty f64 sum is -0 and would print as -0.000 fF
        Ok(self.capacitors.iter().filter(joins).fold(0.0, |total, capacitor| total + capacitor.farads))
    }
}

/// The first net's capacitance less the second's, in per cent of their mean.
pub fn mismatch_percent(first: f64, second: f64) -> f64 {
    (first - second) / ((first + second) / 2.0) * 100.0
}

#[derive(Debug)]
pub struct Page {
    pub text: String,
    /// Rows without a figure in one of the files, with the file's role
    pub missing: Vec<String>,
}

pub struct Sources<'a> {
    pub schematic: &'a Path,
    pub extracted: &'a Path,
    pub netlist: &'a Path,
}

/// The worst figure of a row and where it was taken; for a row without a limit, the span.
fn worst_cells(row: &SpecRow, figures: &[&Measured], unit: &str) -> (String, String) {
    let pairs: Vec<(&str, f64)> = figures.iter().map(|figure| (figure.place.as_str(), figure.value)).collect();
    if row.min.is_none() && row.max.is_none() {
        return match (report::extreme(&pairs, false), report::extreme(&pairs, true)) {
            (Some(least), Some(greatest)) => {
                (format!("{} to {}", report::show_value(least.1, unit), report::show_value(greatest.1, unit)), format!("{} to {}", least.0, greatest.0))
            }
            _ => ("missing".into(), String::new()),
        };
    }
    match report::worst_figure(row, &pairs) {
        Some((place, value)) => (report::show_value(value, unit), place.to_string()),
        None => ("missing".into(), String::new()),
    }
}

fn state(row: &SpecRow, figures: &[&Measured]) -> String {
    if figures.is_empty() {
        return "missing".into();
    }
    if row.min.is_none() && row.max.is_none() {
        return "no limit".into();
    }
    let values: Vec<f64> = figures.iter().map(|figure| figure.value).collect();
    report::limit_state(row, &values)
}

/// The page: binding rows first, then stretch and own rows, each with its worst figure on the
/// schematic and after extraction, then the capacitances of the pairs.
pub fn page(kit: &str, rows: &[SpecRow], schematic: &[Measured], extracted: &[Measured], netlist: &Extracted, run: &str, sources: &Sources) -> Result<Page> {
    for (figures, path) in [(schematic, sources.schematic), (extracted, sources.extracted)] {
        if let Some(figure) = figures.iter().find(|figure| !rows.iter().any(|row| row.name == figure.row)) {
            bail!("{}: row '{}' is in no [[spec]] table", path.display(), figure.row);
        }
    }
    let mut ordered: Vec<&SpecRow> = rows.iter().collect();
    ordered.sort_by_key(|row| match report::row_kind(row) {
        "binding" => 0,
        "stretch" => 1,
        _ => 2,
    });

    let mut text = format!(
        "# Extraction of {kit}\n\nThis page sets the worst figure of every spec row on the schematic of `ota` beside its worst figure on the netlist that Magic extracted from the layout, from {run}.\n\n"
    );
    text.push_str("| row | kind | limit | schematic | where | extracted | where | extracted state |\n|---|---|---|---|---|---|---|---|\n");
    let mut missing = Vec::new();
    for row in ordered {
        let on_schematic: Vec<&Measured> = schematic.iter().filter(|figure| figure.row == row.name).collect();
        let after: Vec<&Measured> = extracted.iter().filter(|figure| figure.row == row.name).collect();
        for (figures, role) in [(&on_schematic, "the schematic"), (&after, "the extracted")] {
            if figures.is_empty() {
                missing.push(format!("row {} in {role} figures", row.name));
            }
        }
        let unit = if row.unit.is_empty() {
            on_schematic.iter().chain(&after).map(|figure| figure.unit.clone()).next().unwrap_or_default()
        } else {
            row.unit.clone()
        };
        let limit = if row.min.is_none() && row.max.is_none() { "none".to_string() } else { format!("{} {unit}", row.limit_text()) };
        let (schematic_figure, schematic_place) = worst_cells(row, &on_schematic, &unit);
        let (extracted_figure, extracted_place) = worst_cells(row, &after, &unit);
        let _ = writeln!(
            text,
            "| {} | {} | {limit} | {schematic_figure} | {schematic_place} | {extracted_figure} | {extracted_place} | {} |",
            row.name,
            report::row_kind(row),
            state(row, &after)
        );
    }
    let _ = write!(
        text,
        "\nA row's worst figure is its least against a least limit and its greatest against a greatest one, and a row without a limit shows the span of its figures. The schematic figures are from {}, the extracted ones from {}.\n\n",
        sources.schematic.display(),
        sources.extracted.display()
    );

    let _ = write!(
        text,
        "## Wiring capacitance of the pairs\n\nThe capacitance of a net is the sum of every capacitor with one end on it in {}. The mismatch is the first net's capacitance less the second's, over their mean.\n\n",
        sources.netlist.display()
    );
    text.push_str("| pair | first | second | between them | mismatch |\n|---|---|---|---|---|\n");
    for (first, second) in PAIRS {
        let first_farads = netlist.capacitance(first)?;
        let second_farads = netlist.capacitance(second)?;
        let between = netlist.coupling(first, second)?;
        let _ = writeln!(
            text,
            "| {first} / {second} | {:.3} fF | {:.3} fF | {:.3} fF | {:+.2} % |",
            first_farads * 1e15,
            second_farads * 1e15,
            between * 1e15,
            mismatch_percent(first_farads, second_farads)
        );
    }
    Ok(Page { text, missing })
}

/// Each file's figures must come from the netlist it stands for: signoff writes "schematic" or
/// "layout" in the netlist column.
fn check_netlist_column(figures: &[Measured], expected: &str, path: &Path) -> Result<()> {
    if let Some(figure) = figures.iter().find(|figure| figure.netlist != expected) {
        bail!(
            "{}: row {} at {} was simulated on '{}', where this file must hold figures of the {expected}",
            path.display(),
            figure.row,
            figure.place,
            figure.netlist
        );
    }
    Ok(())
}

pub struct Request<'a> {
    pub kit: &'a str,
    pub sources: Sources<'a>,
    pub limits: &'a Path,
    pub config: &'a Path,
    pub out: &'a Path,
    pub run: &'a str,
}

pub fn run(kits: &Path, request: &Request) -> Result<()> {
    kit::open(kits, request.kit)?;
    let rows = report::all_rows(request.limits, request.config)?;
    let schematic = report::read_measured(request.sources.schematic)?;
    check_netlist_column(&schematic, "schematic", request.sources.schematic)?;
    let extracted = report::read_measured(request.sources.extracted)?;
    check_netlist_column(&extracted, "layout", request.sources.extracted)?;
    let netlist = read_netlist(request.sources.netlist)?;
    let page = page(request.kit, &rows, &schematic, &extracted, &netlist, request.run, &request.sources)?;
    if !page.missing.is_empty() {
        print!("{}", page.text);
        bail!("no figure for {}; {} is not written", page.missing.join(", "), request.out.display());
    }
    files::write_atomic(request.out, page.text.as_bytes())?;
    println!("{}", request.out.display());
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::collections::BTreeMap;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn small() -> Extracted {
        read_netlist(&root().join("tests/cases/extraction/small.spice")).unwrap()
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-9 * expected.abs().max(1e-30)
    }

    #[test]
    fn small_netlist_totals() {
        // xa: 1.0 fF to xb + 2.5 fF to vss; the 0.5 fF between two pieces of xa does not count
        // xb: 1.0 fF to xa + 0.75 fF to ground + 0.3 fF to vss on a continued line
        // vss: 2.5 fF + 0.3 fF
        let netlist = small();
        assert!(close(netlist.capacitance("xa").unwrap(), 3.5e-15));
        assert!(close(netlist.capacitance("xb").unwrap(), 2.05e-15));
        assert!(close(netlist.capacitance("vss").unwrap(), 2.8e-15));
        assert!(close(netlist.capacitance("XA").unwrap(), 3.5e-15));
        assert!(close(netlist.coupling("xa", "xb").unwrap(), 1.0e-15));
        assert!(close(netlist.coupling("xb", "xa").unwrap(), 1.0e-15));
        assert_eq!(netlist.coupling("xa", "out").unwrap(), 0.0);
    }

    #[test]
    fn pieces_belong_to_their_own_net_only() {
        assert!(on("xa", "xa"));
        assert!(on("xa__label1xt3", "xa"));
        assert!(on("xa__label1xn1", "xa"));
        assert!(!on("xab", "xa"));
        assert!(!on("xa_1", "xa"));
        assert!(!on("x", "xa"));
    }

    #[test]
    fn spice_numbers() {
        assert_eq!(spice_number("1.58576e-15"), Some(1.58576e-15));
        assert!(close(spice_number("0.50533f").unwrap(), 0.50533e-15));
        assert!(close(spice_number("2.5fF").unwrap(), 2.5e-15));
        assert!(close(spice_number("3p").unwrap(), 3e-12));
        assert!(close(spice_number("1Meg").unwrap(), 1e6));
        assert!(close(spice_number("4m").unwrap(), 4e-3));
        assert!(close(spice_number(".5e-15").unwrap(), 0.5e-15));
        for word in ["", "f", "1.2q", "1e", "1.2.3", "1fx", "nan", "-", "e5"] {
            assert_eq!(spice_number(word), None, "{word}");
        }
    }

    #[test]
    fn garbled_netlists_fail() {
        let cases = root().join("tests/cases/extraction");
        for (file, message) in [
            ("garbled_line.spice", "garbled_line.spice:5: capacitor line 'Cw1 xa__label0xn1 1e-15' is not 'Cname node node value'"),
            ("bad_value.spice", "bad_value.spice:6: capacitor Cw2: value '2.5q' is not a number"),
            ("absent.spice", "cannot read extracted netlist"),
            ("two_subcircuits.spice", "2 subcircuits"),
            ("no_capacitor.spice", "no capacitor"),
        ] {
            let error = read_netlist(&cases.join(file)).unwrap_err();
            assert!(format!("{error:#}").contains(message), "{file}: {error:#}");
        }
        let error = parse_netlist("+ xa 0 1f\n", "lead").unwrap_err();
        assert!(format!("{error:#}").contains("lead:1: continuation line"), "{error:#}");
    }

    #[test]
    fn missing_nets_fail() {
        let netlist = small();
        let error = netlist.capacitance("db").unwrap_err();
        assert!(format!("{error:#}").contains("small.spice: no net 'db'"), "{error:#}");
        let error = netlist.coupling("xa", "db").unwrap_err();
        assert!(format!("{error:#}").contains("no net 'db'"), "{error:#}");
        let error = netlist.capacitance("out").unwrap_err();
        assert!(format!("{error:#}").contains("net 'out' has no wiring capacitor"), "{error:#}");
        assert!(netlist.coupling("xa", "xa__label0xn1").is_err());
    }

    #[test]
    fn mismatch_in_both_orders() {
        assert!(close(mismatch_percent(11.0, 9.0), 20.0));
        assert!(close(mismatch_percent(9.0, 11.0), -20.0));
        assert_eq!(mismatch_percent(5.0, 5.0), 0.0);
    }

    // The da net of vc_row against a hand estimate from build/gds/sg13g2/vc_row.gds and the
    // nominal style of $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech.
    //
    // da is six metal1 stripes of 0.21 x 7.23 um (9.110 um2, 89.28 um of edge, 8.133 um2 of it on
    // da's own drain diffusion) and one metal2 track of 17.28 x 0.30 um (5.184 um2, 35.16 um).
    // Six stripe sides face an xa stripe 0.42 um away and the track runs 0.30 um above the xa
    // track, so we take those edges as sidewall, cap / (space + offset), and the free ones as
    // fringe:
    //   metal1 on field        0.977 um2 x 35.015 aF/um2                =   34.2 aF
    //   metal1 to xa stripes   43.38 um  x 28.735 / (0.420 - 0.057)     = 3434.0 aF
    //   metal1 to the ring     14.46 um  x 28.735 / (0.745 - 0.057)     =  603.9 aF
    //   stripe ends to straps   0.84 um  x 28.735 / (0.180 - 0.057)     =  196.2 aF
    //   free stripe ends        1.68 um  x 39.585 aF/um                 =   66.5 aF
    //   metal2 on field        3.489 um2 x 18.180 aF/um2                =   63.4 aF
    //   metal2 on other metal1 1.323 um2 x 67.225 aF/um2                =   88.9 aF
    //   metal2 to the xa track 17.28 um  x 40.981 / (0.300 - 0.033)     = 2652.3 aF
    //   metal2 free edges      17.88 um  x 34.798 aF/um                 =  622.2 aF
    //   total                                                            7761.6 aF
    // The plain area and fringe sum, 9.110 x 35.015 + 89.28 x 39.585 + 5.184 x 18.180 +
    // 35.16 x 34.798 = 5171 aF, leaves out that most of da's edge faces xa closely.
    const DA_ESTIMATE_F: f64 = 7.7616e-15;
    const DA_TO_XA_ESTIMATE_F: f64 = (3434.0 + 2652.3 + 6.0 * 0.21 * 0.30 * 67.225) * 1e-18;

    #[test]
    fn vc_row_da_against_the_hand_estimate() {
        let netlist = read_netlist(&root().join("tests/fixtures/extraction/vc_row.spice")).unwrap();
        let da = netlist.capacitance("da").unwrap();
        assert!((da - 9.1198e-15).abs() < 1e-19, "{da}");
        let near = |value: f64| (value / DA_ESTIMATE_F - 1.0).abs() < 0.25;
        assert!(near(da), "da {:.3} fF against {:.3} fF", da * 1e15, DA_ESTIMATE_F * 1e15);
        assert!(!near(2.0 * da) && !near(da / 2.0));
        let to_xa = netlist.coupling("da", "xa").unwrap();
        assert!((to_xa / DA_TO_XA_ESTIMATE_F - 1.0).abs() < 0.1, "{:.3} fF", to_xa * 1e15);

        // no capacitor joins two pieces of one net, so the nets' totals are each capacitor twice,
        // and the pex check of the run reported vc_row.wiring_fF = 50.05477 fF
        let nets = ["da", "db", "xa", "xb", "vdd", "inp", "inn", "vss"];
        let sum: f64 = nets.iter().map(|net| netlist.capacitance(net).unwrap()).sum();
        assert!((sum / 2.0 - 50.05477e-15).abs() < 1e-19, "{sum}");
    }

    fn row(name: &str, min: Option<f64>, max: Option<f64>, stretch: bool, own: bool) -> SpecRow {
        SpecRow { name: name.into(), figure: "ac.x".into(), min, max, unit: "dB".into(), stretch, at: BTreeMap::new(), own }
    }

    fn figure(row: &str, place: &str, value: f64, netlist: &str) -> Measured {
        Measured { row: row.into(), place: place.into(), value, unit: "dB".into(), netlist: netlist.into() }
    }

    fn pairs_netlist() -> Extracted {
        let text = "Cw0 xa xb 1f\nCw1 xa vss 10f\nCw2 xb vss 8f\nCw3 da__label0xt1 vss 4f\nCw4 db vss 6f\nCw5 inp inn 2f\nCw6 inn vss 1f\n";
        parse_netlist(text, "pairs").unwrap()
    }

    fn sources() -> Sources<'static> {
        Sources { schematic: Path::new("schematic.csv"), extracted: Path::new("extracted.csv"), netlist: Path::new("ota.spice") }
    }

    fn rows() -> Vec<SpecRow> {
        vec![
            row("noise", None, None, true, false),
            row("gain_mismatch", Some(38.0), None, false, true),
            row("gain", Some(38.0), None, false, false),
            row("current", None, Some(250.0), false, false),
        ]
    }

    fn figures(netlist: &str) -> Vec<Measured> {
        vec![
            figure("gain", "tt", 41.0, netlist),
            figure("gain", "ss_hot", 38.0, netlist),
            figure("gain", "ff_cold", 40.0, netlist),
            figure("current", "tt", 210.0, netlist),
            figure("current", "ff_cold", 250.001, netlist),
            figure("current", "sf", 220.0, netlist),
            figure("noise", "tt", 12.0, netlist),
            figure("noise", "fs", 10.0, netlist),
            figure("gain_mismatch", "tt sample 1", 39.0, netlist),
            figure("gain_mismatch", "tt sample 2", 37.999, netlist),
        ]
    }

    #[test]
    fn page_rows_worst_figures_in_both_orders() {
        let schematic = figures("schematic");
        let extracted = figures("layout");
        let (mut backward_schematic, mut backward_extracted) = (schematic.clone(), extracted.clone());
        backward_schematic.reverse();
        backward_extracted.reverse();
        let netlist = pairs_netlist();
        let forward = page("sg13g2", &rows(), &schematic, &extracted, &netlist, "the unit cases", &sources()).unwrap();
        let backward = page("sg13g2", &rows(), &backward_schematic, &backward_extracted, &netlist, "the unit cases", &sources()).unwrap();
        assert_eq!(forward.text, backward.text);
        assert!(forward.missing.is_empty());
        let text = forward.text;
        let lines: Vec<&str> = text.lines().filter(|line| line.starts_with("| ") && !line.starts_with("| row") && !line.starts_with("| pair")).collect();
        let names: Vec<&str> = lines.iter().map(|line| line.split(" | ").next().unwrap().trim_start_matches("| ")).collect();
        assert_eq!(names[..4], ["gain", "current", "noise", "gain_mismatch"]);
        assert!(text.contains("| gain | binding | >= 38 dB | 38.0000 dB | ss_hot | 38.0000 dB | ss_hot | met |"), "{text}");
        assert!(text.contains("| current | binding | <= 250 dB | 250.0010 dB | ff_cold | 250.0010 dB | ff_cold | missed, 1 of 3 outside |"), "{text}");
        assert!(text.contains("| noise | stretch | none | 10.0000 dB to 12.0000 dB | fs to tt | 10.0000 dB to 12.0000 dB | fs to tt | no limit |"), "{text}");
        assert!(text.contains("| gain_mismatch | own | >= 38 dB | 37.9990 dB | tt sample 2 | 37.9990 dB | tt sample 2 | missed, 1 of 2 outside |"), "{text}");
        assert!(text.contains("from the unit cases."), "{text}");
        assert!(text.contains("| xa / xb | 11.000 fF | 9.000 fF | 1.000 fF | +20.00 % |"), "{text}");
        assert!(text.contains("| da / db | 4.000 fF | 6.000 fF | 0.000 fF | -40.00 % |"), "{text}");
        assert!(text.contains("| inp / inn | 2.000 fF | 3.000 fF | 2.000 fF | -40.00 % |"), "{text}");
    }

    #[test]
    fn extracted_worse_than_schematic_shows_apart() {
        let schematic = figures("schematic");
        let mut extracted = figures("layout");
        extracted[0].value = 37.5;
        let page = page("sg13g2", &rows(), &schematic, &extracted, &pairs_netlist(), "a run", &sources()).unwrap();
        assert!(page.text.contains("| gain | binding | >= 38 dB | 38.0000 dB | ss_hot | 37.5000 dB | tt | missed, 1 of 3 outside |"), "{}", page.text);
    }

    #[test]
    fn a_missing_row_is_printed_as_missing() {
        let schematic = figures("schematic");
        let extracted: Vec<Measured> = figures("layout").into_iter().filter(|figure| figure.row != "current").collect();
        let page = page("sg13g2", &rows(), &schematic, &extracted, &pairs_netlist(), "a run", &sources()).unwrap();
        assert_eq!(page.missing, ["row current in the extracted figures"]);
        assert!(page.text.contains("| current | binding | <= 250 dB | 250.0010 dB | ff_cold | missing |  | missing |"), "{}", page.text);
        let page = super::page("sg13g2", &rows(), &extracted, &schematic, &pairs_netlist(), "a run", &sources()).unwrap();
        assert_eq!(page.missing, ["row current in the schematic figures"]);
    }

    #[test]
    fn a_figure_of_no_row_fails() {
        let mut extracted = figures("layout");
        extracted.push(figure("psrr", "tt", 60.0, "layout"));
        let error = page("sg13g2", &rows(), &figures("schematic"), &extracted, &pairs_netlist(), "a run", &sources()).unwrap_err();
        assert!(format!("{error:#}").contains("extracted.csv: row 'psrr' is in no [[spec]] table"), "{error:#}");
    }

    #[test]
    fn figures_of_the_wrong_netlist_fail() {
        let error = check_netlist_column(&figures("schematic"), "layout", Path::new("values.csv")).unwrap_err();
        assert!(format!("{error:#}").contains("values.csv: row gain at tt was simulated on 'schematic'"), "{error:#}");
        check_netlist_column(&figures("layout"), "layout", Path::new("values.csv")).unwrap();
    }

    #[test]
    fn a_pair_net_that_is_not_extracted_fails() {
        let netlist = parse_netlist("Cw0 xa xb 1f\nCw1 da db 1f\n", "short").unwrap();
        let error = page("sg13g2", &rows(), &figures("schematic"), &figures("layout"), &netlist, "a run", &sources()).err().unwrap();
        assert!(format!("{error:#}").contains("short: no net 'inp'"), "{error:#}");
    }
}
