use crate::kit::{DeviceModel, Kit, Polarity};
use crate::spice::{self, Columns};
use anyhow::{anyhow, bail, Context, Result};
use std::fmt::Write as _;
use std::fs;
use std::path::Path;

const TEMPLATE: &str = include_str!("../tables/mismatch.spice");
const HEADER_TAG: &str = "# temvc pelgrom:";
const END_TAG: &str = "# end:";
const COLUMNS: [&str; 4] = ["device", "avt_mv_um", "abeta_pct_um", "instances"];

/// Drawn W and L in um of the two areas, both inside every device's limits.
const AREAS: [(f64, f64); 2] = [(1.0, 0.5), (4.0, 2.0)];
const INSTANCES: usize = 300;
const TEMP: f64 = 27.0;
const VDS: f64 = 0.05;
const VGS_STEP: f64 = 0.01;
/// Gate drives of the two extraction points above the threshold of the mean instance.
const OVERDRIVES: [f64; 2] = [0.2, 0.3];

#[derive(Debug, Clone, PartialEq)]
pub struct Coefficients {
    pub device: String,
    pub avt_mv_um: f64,
    pub abeta_pct_um: f64,
    pub instances: usize,
}

/// Single-instance spread of one area.
#[derive(Debug)]
struct Spread {
    area_um2: f64,
    sigma_vt_mv: f64,
    sigma_beta_pct: f64,
}

pub fn measure(kit: &Kit, dir: &Path, seed: u64) -> Result<Vec<Coefficients>> {
    kit.devices
        .device
        .iter()
        .map(|device| measure_device(kit, device, &dir.join(format!("pelgrom_{}", device.model)), seed, INSTANCES))
        .collect()
}

fn measure_device(kit: &Kit, device: &DeviceModel, dir: &Path, seed: u64, instances: usize) -> Result<Coefficients> {
    let seed = checked_seed(seed)?;
    check_areas(device)?;
    let deck = deck(kit, device, seed, instances)?;
    spice::run(kit, dir, &deck)?;
    check_seed_taken(&dir.join("ngspice.log"), seed)?;
    let spreads = spreads(device, kit.devices.supply_v, dir, instances)
        .with_context(|| format!("mismatch run of {} in {}", device.model, dir.display()))?;
    let vt: Vec<(f64, f64)> = spreads.iter().map(|spread| (spread.area_um2, spread.sigma_vt_mv)).collect();
    let beta: Vec<(f64, f64)> = spreads.iter().map(|spread| (spread.area_um2, spread.sigma_beta_pct)).collect();
    Ok(Coefficients {
        device: device.model.clone(),
        avt_mv_um: significant(pelgrom_fit(&vt)),
        abeta_pct_um: significant(pelgrom_fit(&beta)),
        instances: AREAS.len() * instances,
    })
}

/// ngspice takes a seed from 1 to 2^31 - 1 and draws a random one for any other, with only a warning.
fn checked_seed(seed: u64) -> Result<u32> {
    match u32::try_from(seed) {
        Ok(value) if (1..=i32::MAX as u32).contains(&value) => Ok(value),
        _ => bail!("seed {seed} is outside 1 to {}, which ngspice takes", i32::MAX),
    }
}

fn check_areas(device: &DeviceModel) -> Result<()> {
    for (w_um, l_um) in AREAS {
        let inside = |value: f64, least: f64, greatest: f64| value >= least - 1e-9 && value <= greatest + 1e-9;
        if !inside(w_um, device.w_min_um, device.w_max_um) || !inside(l_um, device.l_min_um, device.l_max_um) {
            bail!(
                "{}: the mismatch area W/L = {w_um} um / {l_um} um is outside the model's W {} to {} um, L {} to {} um",
                device.model,
                device.w_min_um,
                device.w_max_um,
                device.l_min_um,
                device.l_max_um
            );
        }
    }
    Ok(())
}

fn sign(device: &DeviceModel) -> f64 {
    match device.polarity {
        Polarity::N => 1.0,
        Polarity::P => -1.0,
    }
}

fn instance_name(area: usize, index: usize) -> String {
    format!("t{area}_{index}")
}

fn deck(kit: &Kit, device: &DeviceModel, seed: u32, instances: usize) -> Result<String> {
    let spice = &kit.devices.spice;
    let sign = sign(device);
    let mut lines = String::new();
    let mut currents = Vec::new();
    for (area, (w_um, l_um)) in AREAS.iter().enumerate() {
        for index in 0..instances {
            let name = instance_name(area, index);
            let instance = spice
                .instance
                .replace("{name}", &name)
                .replace("{d}", &format!("d{name}"))
                .replace("{g}", "g")
                .replace("{s}", "0")
                .replace("{b}", "0")
                .replace("{model}", &device.model)
                .replace("{w_um}", &w_um.to_string())
                .replace("{l_um}", &l_um.to_string())
                .replace("{fingers}", "1");
            writeln!(lines, "v{name} d d{name} 0\n{instance}")?;
            currents.push(format!("i(v{name})"));
        }
    }
    let control = format!(
        "dc vg 0 {} {}\nwrdata currents.txt {}",
        sign * kit.devices.supply_v,
        sign * VGS_STEP,
        currents.join(" ")
    );
    Ok(TEMPLATE
        .replace("{device}", &device.model)
        .replace("{kit}", &kit.name)
        .replace("{seed}", &seed.to_string())
        .replace("{lib}", &spice::lib_line(&spice.lib_mismatch, "tt"))
        .replace("{temp}", &TEMP.to_string())
        .replace("{vds}", &(sign * VDS).to_string())
        .replace("{instances}", lines.trim_end())
        .replace("{control}", &control))
}

/// ngspice falls back to a seed of its own for a value it cannot take, so the run must echo the one asked for.
fn check_seed_taken(log: &Path, seed: u32) -> Result<()> {
    let text = fs::read_to_string(log).with_context(|| format!("cannot read {}", log.display()))?;
    let taken = text.lines().find_map(|line| line.strip_prefix("seed ")).map(str::trim);
    if taken != Some(seed.to_string().as_str()) {
        bail!("{}: ngspice ran with seed {}, not {seed}", log.display(), taken.unwrap_or("(none echoed)"));
    }
    Ok(())
}

/// VGS magnitudes from 0 to the supply.
fn gate_points(supply: f64) -> Result<Vec<f64>> {
    let count = supply / VGS_STEP;
    if (count - count.round()).abs() > 1e-6 {
        bail!("supply {supply} V is not a whole number of {VGS_STEP} V steps");
    }
    Ok((0..=count.round() as usize).map(|index| (index as f64 * VGS_STEP * 1e6).round() / 1e6).collect())
}

fn spreads(device: &DeviceModel, supply: f64, dir: &Path, instances: usize) -> Result<Vec<Spread>> {
    let sign = sign(device);
    let vgs = gate_points(supply)?;
    let path = dir.join("currents.txt");
    let columns = Columns::read(&path)?;
    let sweep = columns.column("v-sweep", &path)?;
    if sweep.len() != vgs.len() {
        bail!("{}: {} VGS points where {} were swept", path.display(), sweep.len(), vgs.len());
    }
    if let Some((point, value)) = sweep.iter().enumerate().find(|(point, value)| (sign * **value - vgs[*point]).abs() > 1e-6) {
        bail!("{}: VGS point {point} is {value} V, not {} V", path.display(), sign * vgs[point]);
    }

    let mut spreads = Vec::new();
    let mut thresholds: Vec<Vec<f64>> = Vec::new();
    for (area, (w_um, l_um)) in AREAS.iter().enumerate() {
        let mut currents = Vec::new();
        for index in 0..instances {
            let column = columns.column(&format!("i(v{})", instance_name(area, index)), &path)?;
            currents.push(column.iter().map(|current| sign * current).collect::<Vec<f64>>());
        }
        let mean: Vec<f64> =
            (0..vgs.len()).map(|point| currents.iter().map(|current| current[point]).sum::<f64>() / instances as f64).collect();
        let label = format!("W/L = {w_um} um / {l_um} um");
        let mean_vt = threshold(&vgs, &mean).with_context(|| format!("{label}: mean instance"))?;
        let points = extraction_points(&vgs, mean_vt).with_context(|| label.clone())?;
        let gm_over_id = points.map(|point| (mean[point + 1] - mean[point - 1]) / (vgs[point + 1] - vgs[point - 1]) / mean[point]);

        let mut vt_mv = Vec::new();
        let mut beta_pct = Vec::new();
        for (index, current) in currents.iter().enumerate() {
            let [first, second] = [0, 1].map(|slot| (current[points[slot]], mean[points[slot]], gm_over_id[slot]));
            let (shift, gain) = shift_and_gain(first, second)
                .with_context(|| format!("{label}: instance {}", instance_name(area, index)))?;
            vt_mv.push(1e3 * shift);
            beta_pct.push(100.0 * gain);
        }
        independent(&vt_mv).with_context(|| format!("{label}: threshold"))?;
        let (_, sigma_vt_mv) = mean_and_sigma(&vt_mv);
        let (_, sigma_beta_pct) = mean_and_sigma(&beta_pct);
        spreads.push(Spread { area_um2: w_um * l_um, sigma_vt_mv, sigma_beta_pct });
        thresholds.push(vt_mv);
    }

    // the same instance index of the two areas
    let across = correlation(&thresholds[0], &thresholds[1]);
    let bound = correlation_bound(instances);
    if across.abs() > bound {
        bail!("thresholds of equal instance index in the two areas correlate by {across:.3} (bound {bound:.3}), so the draws repeat");
    }
    Ok(spreads)
}

/// Linear extrapolation of the current at the point of greatest slope to zero.
fn threshold(vgs: &[f64], current: &[f64]) -> Result<f64> {
    if vgs.len() != current.len() || vgs.len() < 3 {
        bail!("{} gate points and {} currents; at least three of each are needed", vgs.len(), current.len());
    }
    let slope = |point: usize| (current[point + 1] - current[point - 1]) / (vgs[point + 1] - vgs[point - 1]);
    let steepest = (1..vgs.len() - 1)
        .max_by(|a, b| slope(*a).total_cmp(&slope(*b)))
        .expect("three points or more");
    let gm = slope(steepest);
    if !(gm.is_finite() && gm > 0.0) {
        bail!("the current never rises with VGS (greatest slope {gm:e} A/V)");
    }
    Ok(vgs[steepest] - current[steepest] / gm)
}

/// Sweep indices of the two extraction points, OVERDRIVES above `vt`, each with a point on either side for its slope.
fn extraction_points(vgs: &[f64], vt: f64) -> Result<[usize; 2]> {
    if vgs.len() < 3 {
        bail!("{} gate points; at least three are needed", vgs.len());
    }
    let top = vgs[vgs.len() - 2];
    let mut found = [0; 2];
    for (slot, overdrive) in OVERDRIVES.iter().enumerate() {
        let target = vt + overdrive;
        if target > top + 1e-9 {
            bail!("VT {vt:.3} V + {overdrive} V is above {top} V, the highest gate voltage with a slope on both sides");
        }
        found[slot] = vgs
            .iter()
            .enumerate()
            .min_by(|a, b| (a.1 - target).abs().total_cmp(&(b.1 - target).abs()))
            .map(|(index, _)| index)
            .expect("gate points");
    }
    if found[1] <= found[0] {
        bail!("the extraction points at VGS {} V and {} V are not apart", vgs[found[0]], vgs[found[1]]);
    }
    Ok(found)
}

/// Threshold shift in V and gain (ln of the current ratio, about delta beta / beta) of one
/// instance against the mean instance, from ln(I / I_mean) = gain - shift (gm / I)_mean at two
/// gate voltages, each given as (I, I_mean, (gm / I)_mean). On a straight curve this reads the
/// same as the intercept of I = beta (VGS - VT) VDS through the two points. The intercept is not
/// used because SKY130's LVT PMOS still bends upward there, and its intercept follows only about
/// half of the model's threshold shift.
fn shift_and_gain(first: (f64, f64, f64), second: (f64, f64, f64)) -> Result<(f64, f64)> {
    let ((current_1, mean_1, slope_1), (current_2, mean_2, slope_2)) = (first, second);
    let values = [current_1, mean_1, slope_1, current_2, mean_2, slope_2];
    if !values.iter().all(|value| value.is_finite() && *value > 0.0) {
        bail!("currents and gm/I must be positive: {values:?}");
    }
    if slope_2 >= slope_1 {
        bail!("gm/I of the mean instance rises from {slope_1:.3} /V to {slope_2:.3} /V between the points, so it is not above threshold");
    }
    let ratio_1 = (current_1 / mean_1).ln();
    let ratio_2 = (current_2 / mean_2).ln();
    let shift = (ratio_2 - ratio_1) / (slope_1 - slope_2);
    Ok((shift, ratio_1 + shift * slope_1))
}

fn mean_and_sigma(values: &[f64]) -> (f64, f64) {
    let count = values.len() as f64;
    let mean = values.iter().sum::<f64>() / count;
    let variance = values.iter().map(|value| (value - mean).powi(2)).sum::<f64>() / (count - 1.0);
    (mean, variance.sqrt())
}

fn correlation(first: &[f64], second: &[f64]) -> f64 {
    let (first_mean, first_sigma) = mean_and_sigma(first);
    let (second_mean, second_sigma) = mean_and_sigma(second);
    let products: f64 = first.iter().zip(second).map(|(a, b)| (a - first_mean) * (b - second_mean)).sum();
    products / ((first.len() as f64 - 1.0) * first_sigma * second_sigma)
}

/// Four standard errors of a correlation between independent samples.
fn correlation_bound(count: usize) -> f64 {
    4.0 / (count as f64).sqrt()
}

/// A parameter in a global .param draws once for the whole netlist, so every instance would
/// carry the same deviation; the kits draw in the subcircuit, and this checks that it holds.
fn independent(values: &[f64]) -> Result<()> {
    let count = values.len();
    if count < 3 {
        bail!("{count} instances; at least three are needed for a spread");
    }
    let (_, sigma) = mean_and_sigma(values);
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    if !(sigma.is_finite() && sigma > 0.0) || sorted[0] == sorted[count - 1] {
        bail!("no spread across {count} instances, so they share one mismatch draw or mismatch is off");
    }
    if let Some(pair) = sorted.windows(2).find(|pair| pair[0] == pair[1]) {
        bail!("two instances have the same value {}, so they share a draw", pair[0]);
    }
    let neighbours = correlation(&values[..count - 1], &values[1..]);
    let bound = correlation_bound(count - 1);
    if neighbours.abs() > bound {
        bail!("neighbouring instances correlate by {neighbours:.3} (bound {bound:.3}), so their draws are not independent");
    }
    Ok(())
}

/// A in sigma^2 = A^2 / (2 W L) by least squares through the origin, from (W L, sigma) of
/// single instances; A is then the coefficient of a pair, sigma(delta) = A / sqrt(W L).
fn pelgrom_fit(points: &[(f64, f64)]) -> f64 {
    let mut products = 0.0;
    let mut squares = 0.0;
    for (area, sigma) in points {
        let x = 1.0 / (2.0 * area);
        products += x * sigma * sigma;
        squares += x * x;
    }
    (products / squares).sqrt()
}

/// Four significant digits; a sigma from 300 instances is good to about 4 % only.
fn significant(value: f64) -> f64 {
    if !(value.is_finite() && value > 0.0) {
        return value;
    }
    let scale = 10f64.powi(3 - value.log10().floor() as i32);
    (value * scale).round() / scale
}

pub fn write(path: &Path, kit_name: &str, seed: u64, rows: &[Coefficients]) -> Result<()> {
    let mut text = String::new();
    writeln!(text, "{HEADER_TAG} kit {kit_name}, corner tt, temp {TEMP}, seed {seed}")?;
    writeln!(text, "{}", COLUMNS.join("\t"))?;
    for row in rows {
        for (name, value) in [("avt_mv_um", row.avt_mv_um), ("abeta_pct_um", row.abeta_pct_um)] {
            if !(value.is_finite() && value > 0.0) {
                bail!("{}: {} {name} = {value} is not a positive finite number", path.display(), row.device);
            }
        }
        writeln!(text, "{}\t{}\t{}\t{}", row.device, row.avt_mv_um, row.abeta_pct_um, row.instances)?;
    }
    writeln!(text, "{END_TAG} {} rows", rows.len())?;
    crate::files::write_atomic(path, text.as_bytes())
}

/// Threshold sigma (V) and current-factor sigma (a fraction) of one device of a group, whose
/// total area is W times fingers times L: sigma = A / sqrt(2 W L).
pub fn single_sigmas(coefficients: &[Coefficients], size: &crate::sizing::DeviceSize) -> Result<(f64, f64)> {
    let row = coefficients
        .iter()
        .find(|row| row.device == size.model)
        .with_context(|| format!("no Pelgrom coefficients of {}", size.model))?;
    let area = size.w_um * f64::from(size.fingers) * size.l_um;
    Ok((row.avt_mv_um * 1e-3 / (2.0 * area).sqrt(), row.abeta_pct_um * 1e-2 / (2.0 * area).sqrt()))
}

pub fn load(path: &Path) -> Result<Vec<Coefficients>> {
    let file = path.display().to_string();
    let text = fs::read_to_string(path).with_context(|| format!("cannot read Pelgrom coefficients {file}"))?;
    let mut header = false;
    let mut column_line = false;
    let mut end = None;
    let mut rows: Vec<Coefficients> = Vec::new();
    for (index, line) in text.lines().enumerate() {
        let number = index + 1;
        let at = |message: String| anyhow!("{file}: line {number}: {message}");

        // tagged lines and comments
        if line.starts_with(HEADER_TAG) {
            if header {
                return Err(at("second header line".into()));
            }
            header = true;
            continue;
        }
        if let Some(body) = line.strip_prefix(END_TAG) {
            if end.is_some() {
                return Err(at("second end line".into()));
            }
            let count = crate::table::end_count(body);
            end = Some(count.ok_or_else(|| at(format!("end line '{line}' should read '# end: N rows'")))?);
            continue;
        }
        if line.starts_with('#') || line.trim().is_empty() {
            continue;
        }
        if end.is_some() {
            return Err(at("data after the end line".into()));
        }
        let fields: Vec<&str> = line.split('\t').map(str::trim).collect();

        // column line
        if !column_line {
            if !header {
                return Err(at(format!("the column line comes before any '{HEADER_TAG}' header line")));
            }
            if fields != COLUMNS {
                return Err(at(format!("columns are {}, expected {}", fields.join(" "), COLUMNS.join(" "))));
            }
            column_line = true;
            continue;
        }

        // device row
        if fields.len() != COLUMNS.len() {
            return Err(at(format!("{} fields, expected {}", fields.len(), COLUMNS.len())));
        }
        let device = fields[0];
        if device.is_empty() {
            return Err(at("no device name".into()));
        }
        if rows.iter().any(|row| row.device == device) {
            return Err(at(format!("second row of {device}")));
        }
        let positive = |slot: usize| -> Result<f64> {
            let (name, field) = (COLUMNS[slot], fields[slot]);
            let value: f64 = field.parse().map_err(|_| at(format!("{name} '{field}' is not a number")))?;
            if !(value.is_finite() && value > 0.0) {
                return Err(at(format!("{name} '{field}' is not a positive finite number")));
            }
            Ok(value)
        };
        let avt_mv_um = positive(1)?;
        let abeta_pct_um = positive(2)?;
        let instances = match fields[3].parse::<usize>() {
            Ok(count) if count > 0 => count,
            _ => return Err(at(format!("instances '{}' is not a positive whole number", fields[3]))),
        };
        rows.push(Coefficients { device: device.to_string(), avt_mv_um, abeta_pct_um, instances });
    }

    if !header {
        bail!("{file}: no '{HEADER_TAG}' header line");
    }
    let Some(count) = end else {
        bail!("{file}: no '{END_TAG} N rows' line, so the file is cut short");
    };
    if !column_line {
        bail!("{file}: no column line");
    }
    if count != rows.len() {
        bail!("{file}: the end line gives {count} rows, but {} were read", rows.len());
    }
    if rows.is_empty() {
        bail!("{file}: no device rows");
    }
    Ok(rows)
}

#[cfg(test)]
mod tests {
    use super::*;
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn cases() -> PathBuf {
        root().join("tests/cases/pelgrom")
    }

    fn scratch(name: &str) -> PathBuf {
        let dir = spice::scratch_root().join("pelgrom").join(name);
        let _ = fs::remove_dir_all(&dir);
        fs::create_dir_all(&dir).unwrap();
        dir
    }

    fn close(value: f64, expected: f64) -> bool {
        (value - expected).abs() <= 1e-12 * expected.abs().max(1.0)
    }

    /// The mean instance is I = 1 mA/V^2 (VGS - 0.4 V) 50 mV: 10 uA at 0.6 V and 15 uA at 0.7 V,
    /// gm/I 5 /V and 3.3333 /V. The instance has VT 0.401 V and beta 1.01 mA/V^2: 10.0495 uA and
    /// 15.0995 uA. The ln ratios are 0.0049378 and 0.0066114, so shift = 0.0016736 / 1.6667 =
    /// 1.004184 mV and gain = 0.0049378 + 5 x 0.0010042 = 0.0099587 (ln 1.01 = 0.0099503).
    #[test]
    fn shift_and_gain_against_hand_values() {
        let (shift, gain) = shift_and_gain((10.0495e-6, 10e-6, 5.0), (15.0995e-6, 15e-6, 10.0 / 3.0)).unwrap();
        assert!((shift / 1.004184e-3 - 1.0).abs() < 1e-6, "{shift}");
        assert!((gain / 9.958711e-3 - 1.0).abs() < 1e-6, "{gain}");
        // within half a per cent of the straight-line intercept and slope of the two points
        assert!((shift / 1e-3 - 1.0).abs() < 5e-3, "{shift}");
        assert!((gain / 1.01f64.ln() - 1.0).abs() < 5e-3, "{gain}");
        // the mean instance itself
        let (shift, gain) = shift_and_gain((10e-6, 10e-6, 5.0), (15e-6, 15e-6, 10.0 / 3.0)).unwrap();
        assert_eq!((shift, gain), (0.0, 0.0));
    }

    #[test]
    fn shift_and_gain_refuse_a_curve_below_threshold_or_a_dead_instance() {
        let error = shift_and_gain((1e-6, 1e-6, 20.0), (2e-6, 2e-6, 20.0)).unwrap_err().to_string();
        assert!(error.contains("not above threshold"), "{error}");
        for current in [0.0, -1e-6, f64::NAN] {
            let error = shift_and_gain((current, 10e-6, 5.0), (15e-6, 15e-6, 3.0)).unwrap_err().to_string();
            assert!(error.contains("must be positive"), "{current}: {error}");
        }
    }

    #[test]
    fn fit_against_hand_values() {
        // x = 1 / (2 W L) is 1 and 1/16; A^2 = (1 * 25 + 2.25 / 16) / (1 + 1/256) = 25.140625 / 1.00390625
        let expected = (25.140625f64 / 1.00390625).sqrt();
        assert!(close(pelgrom_fit(&[(0.5, 5.0), (8.0, 1.5)]), expected));
        assert!(close(pelgrom_fit(&[(8.0, 1.5), (0.5, 5.0)]), expected));
        // sigma exactly A / sqrt(2 W L) at both areas gives A back
        let exact = [(0.5, 4.0 / 1.0f64.sqrt()), (8.0, 4.0 / 16.0f64.sqrt())];
        assert!(close(pelgrom_fit(&exact), 4.0));
        assert!(close(pelgrom_fit(&[exact[1], exact[0]]), 4.0));
    }

    #[test]
    fn threshold_of_a_linear_current() {
        // 1 mA/V (VGS - 0.45 V) above 0.45 V, zero below
        let vgs: Vec<f64> = (0..=120).map(|point| point as f64 * 0.01).collect();
        let current: Vec<f64> = vgs.iter().map(|vgs| 1e-3 * (vgs - 0.45).max(0.0)).collect();
        let vt = threshold(&vgs, &current).unwrap();
        assert!((vt - 0.45).abs() < 1e-9, "{vt}");
        assert_eq!(extraction_points(&vgs, vt).unwrap(), [65, 75]);
        let flat = vec![1e-9; vgs.len()];
        assert!(threshold(&vgs, &flat).unwrap_err().to_string().contains("never rises"));
    }

    #[test]
    fn extraction_points_just_past_the_supply_fail() {
        let vgs: Vec<f64> = (0..=120).map(|point| point as f64 * 0.01).collect();
        assert_eq!(extraction_points(&vgs, 0.89).unwrap(), [109, 119]);
        let error = extraction_points(&vgs, 0.891).unwrap_err().to_string();
        assert!(error.contains("above 1.19 V, the highest gate voltage with a slope on both sides"), "{error}");
    }

    #[test]
    fn seeds_that_ngspice_takes() {
        assert_eq!(checked_seed(1).unwrap(), 1);
        assert_eq!(checked_seed(2_147_483_647).unwrap(), 2_147_483_647);
        for seed in [0, 2_147_483_648, 4_294_967_297] {
            let error = checked_seed(seed).unwrap_err().to_string();
            assert!(error.contains(&format!("seed {seed} is outside")), "{error}");
        }
    }

    #[test]
    fn areas_outside_a_model_fail() {
        let kit = crate::kit::open(&root().join("kits"), "sky130").unwrap();
        for device in &kit.devices.device {
            check_areas(device).unwrap();
        }
        let mut device = kit.model("sky130_fd_pr__pfet_01v8_lvt").unwrap().clone();
        device.l_min_um = 0.501;
        let error = check_areas(&device).unwrap_err().to_string();
        assert!(error.contains("W/L = 1 um / 0.5 um is outside"), "{error}");
        let mut device = kit.model("sky130_fd_pr__nfet_01v8").unwrap().clone();
        device.w_max_um = 3.999;
        assert!(check_areas(&device).unwrap_err().to_string().contains("W/L = 4 um / 2 um is outside"));
    }

    /// Uniform values from -0.5 to 0.5 by splitmix64 from a fixed start.
    fn scattered(count: usize) -> Vec<f64> {
        let mut state: u64 = 1;
        (0..count)
            .map(|_| {
                state = state.wrapping_add(0x9e37_79b9_7f4a_7c15);
                let mut mixed = state;
                mixed = (mixed ^ (mixed >> 30)).wrapping_mul(0xbf58_476d_1ce4_e5b9);
                mixed = (mixed ^ (mixed >> 27)).wrapping_mul(0x94d0_49bb_1331_11eb);
                mixed ^= mixed >> 31;
                (mixed >> 11) as f64 / (1u64 << 53) as f64 - 0.5
            })
            .collect()
    }

    #[test]
    fn independent_draws_pass() {
        independent(&scattered(300)).unwrap();
    }

    #[test]
    fn shared_or_following_draws_fail() {
        let error = independent(&[5.0; 300]).unwrap_err().to_string();
        assert!(error.contains("no spread"), "{error}");
        let mut repeated = scattered(300);
        repeated[200] = repeated[17];
        assert!(independent(&repeated).unwrap_err().to_string().contains("the same value"));
        // a slow drift: each value follows its neighbour
        let drifting: Vec<f64> = (0..300).map(|index| (index as f64 / 40.0).sin() + 0.01 * scattered(300)[index]).collect();
        let error = independent(&drifting).unwrap_err().to_string();
        assert!(error.contains("neighbouring instances correlate"), "{error}");
        assert!(independent(&[1.0, 2.0]).is_err());
    }

    /// currents.txt of an NMOS run with a smooth linear-law current, each instance shifted by
    /// `shift_mv` and scaled by e^`gain`, as ngspice writes it.
    fn synthetic_run(name: &str, instances: usize, shift_mv: &[f64], gain: &[f64]) -> PathBuf {
        let dir = scratch(name);
        let vgs = gate_points(1.2).unwrap();
        let mut text = String::from(" v-sweep");
        for area in 0..AREAS.len() {
            for index in 0..instances {
                text.push_str(&format!(" i(v{})", instance_name(area, index)));
            }
        }
        text.push('\n');
        for vgs in &vgs {
            text.push_str(&format!(" {vgs:e}"));
            for area in 0..AREAS.len() {
                for index in 0..instances {
                    let slot = area * instances + index;
                    let overdrive = vgs - 0.4 - 1e-3 * shift_mv[slot];
                    let current = 1e-3 * gain[slot].exp() * 0.05 * 0.03 * (overdrive / 0.03).exp().ln_1p();
                    text.push_str(&format!(" {current:.8e}"));
                }
            }
            text.push('\n');
        }
        fs::write(dir.join("currents.txt"), text).unwrap();
        dir
    }

    #[test]
    fn spreads_of_a_known_run() {
        let kit = open("sg13g2");
        let device = kit.model("sg13_lv_nmos").unwrap();
        let instances = 40;
        let shift_mv: Vec<f64> = scattered(2 * instances).iter().map(|value| 20.0 * value).collect();
        let gain: Vec<f64> = scattered(3 * instances)[instances..].iter().map(|value| 0.02 * value).collect();
        let dir = synthetic_run("known", instances, &shift_mv, &gain);
        let spreads = spreads(device, 1.2, &dir, instances).unwrap();
        for (area, spread) in spreads.iter().enumerate() {
            let slots = area * instances..(area + 1) * instances;
            let (_, sigma_shift) = mean_and_sigma(&shift_mv[slots.clone()]);
            let (_, sigma_gain) = mean_and_sigma(&gain[slots]);
            println!("area {area}: sigma VT {:.4} mV against {sigma_shift:.4} mV, sigma beta {:.4} % against {:.4} %", spread.sigma_vt_mv, spread.sigma_beta_pct, 100.0 * sigma_gain);
            assert!((spread.sigma_vt_mv / sigma_shift - 1.0).abs() < 0.01);
            assert!((spread.sigma_beta_pct / (100.0 * sigma_gain) - 1.0).abs() < 0.01);
        }
    }

    #[test]
    fn spreads_refuse_a_missing_garbled_or_uniform_run() {
        let kit = open("sg13g2");
        let device = kit.model("sg13_lv_nmos").unwrap();
        let instances = 40;
        let shift_mv: Vec<f64> = scattered(2 * instances).iter().map(|value| 20.0 * value).collect();
        let gain = vec![0.0; 2 * instances];

        let dir = scratch("absent_run");
        let error = format!("{:#}", spreads(device, 1.2, &dir, instances).unwrap_err());
        assert!(error.contains("ngspice wrote no"), "{error}");

        let dir = synthetic_run("short_run", instances, &shift_mv, &gain);
        let error = format!("{:#}", spreads(device, 1.2, &dir, instances + 1).unwrap_err());
        assert!(error.contains("has no column i(vt0_40)"), "{error}");
        let error = format!("{:#}", spreads(device, 1.8, &dir, instances).unwrap_err());
        assert!(error.contains("121 VGS points where 181 were swept"), "{error}");
        let path = dir.join("currents.txt");
        let text = fs::read_to_string(&path).unwrap();
        let garbled: Vec<String> = text.lines().enumerate().map(|(number, line)| if number == 5 { format!("{line} x") } else { line.to_string() }).collect();
        fs::write(&path, garbled.join("\n")).unwrap();
        let error = format!("{:#}", spreads(device, 1.2, &dir, instances).unwrap_err());
        assert!(error.contains("line 6: cannot read"), "{error}");

        // mismatch off: every instance alike
        let dir = synthetic_run("uniform_run", instances, &vec![0.0; 2 * instances], &gain);
        let error = format!("{:#}", spreads(device, 1.2, &dir, instances).unwrap_err());
        assert!(error.contains("no spread across 40 instances"), "{error}");

        // one draw repeated in the second area
        let mut repeated = shift_mv.clone();
        repeated.copy_within(0..instances, instances);
        let dir = synthetic_run("repeated_run", instances, &repeated, &gain);
        let error = format!("{:#}", spreads(device, 1.2, &dir, instances).unwrap_err());
        assert!(error.contains("so the draws repeat"), "{error}");
    }

    fn rows() -> Vec<Coefficients> {
        vec![
            Coefficients { device: "sg13_lv_nmos".into(), avt_mv_um: 5.347, abeta_pct_um: 0.8146, instances: 600 },
            Coefficients { device: "sg13_lv_pmos".into(), avt_mv_um: 3.127, abeta_pct_um: 0.000_512_3, instances: 600 },
        ]
    }

    #[test]
    fn write_and_load_round_trip() {
        let path = scratch("round_trip").join("pelgrom.tsv");
        write(&path, "sg13g2", 1, &rows()).unwrap();
        assert_eq!(load(&path).unwrap(), rows());
        let text = fs::read_to_string(&path).unwrap();
        assert!(text.starts_with("# temvc pelgrom: kit sg13g2, corner tt, temp 27, seed 1\ndevice\tavt_mv_um\tabeta_pct_um\tinstances\n"), "{text}");
        assert!(text.ends_with("# end: 2 rows\n"), "{text}");
        assert!(!path.with_extension("tsv.partial").exists());
    }

    #[test]
    fn write_refuses_a_value_that_load_would_refuse() {
        let path = scratch("refused").join("pelgrom.tsv");
        let mut bad = rows();
        bad[1].abeta_pct_um = 0.0;
        let error = write(&path, "sg13g2", 1, &bad).unwrap_err().to_string();
        assert!(error.contains("sg13_lv_pmos abeta_pct_um = 0 is not a positive finite number"), "{error}");
        assert!(!path.exists());
    }

    #[test]
    fn significant_digits() {
        assert_eq!(significant(5.346_940_5), 5.347);
        assert_eq!(significant(0.059_047_25), 0.05905);
        assert_eq!(significant(12.345_6), 12.35);
    }

    #[test]
    fn good_case_loads() {
        let rows = load(&cases().join("good.tsv")).unwrap();
        assert_eq!(rows.len(), 2);
        assert_eq!(rows[1].device, "sg13_lv_pmos");
        assert_eq!((rows[1].avt_mv_um, rows[1].abeta_pct_um, rows[1].instances), (3.127, 0.6412, 600));
        // the reader leaves the kit to its caller
        assert_eq!(load(&cases().join("other_kit.tsv")).unwrap().len(), 4);
    }

    #[test]
    fn garbled_cases_fail() {
        let expected = [
            ("no_header.tsv", "the column line comes before any '# temvc pelgrom:' header line"),
            ("header_only_at_end.tsv", "line 2: the column line comes before"),
            ("missing_column.tsv", "columns are device avt_mv_um instances, expected"),
            ("extra_column.tsv", "columns are device avt_mv_um abeta_pct_um instances area_um2, expected"),
            ("short_row.tsv", "line 5: 3 fields, expected 4"),
            ("long_row.tsv", "line 4: 5 fields, expected 4"),
            ("nan_value.tsv", "avt_mv_um 'NaN' is not a positive finite number"),
            ("infinite_value.tsv", "abeta_pct_um 'inf' is not a positive finite number"),
            ("zero_value.tsv", "avt_mv_um '0' is not a positive finite number"),
            ("negative_value.tsv", "abeta_pct_um '-0.64' is not a positive finite number"),
            ("unparsed_value.tsv", "avt_mv_um '5,347' is not a number"),
            ("zero_instances.tsv", "instances '0' is not a positive whole number"),
            ("fractional_instances.tsv", "instances '600.5' is not a positive whole number"),
            ("repeated_device.tsv", "second row of sg13_lv_nmos"),
            ("end_count.tsv", "the end line gives 3 rows, but 2 were read"),
            ("truncated.tsv", "no '# end: N rows' line, so the file is cut short"),
            ("no_rows.tsv", "no device rows"),
            ("garbled_end.tsv", "end line '# end: two rows' should read"),
            ("data_after_end.tsv", "data after the end line"),
        ];
        for (name, message) in expected {
            let path = cases().join(name);
            assert!(path.is_file(), "{} is missing", path.display());
            let error = load(&path).unwrap_err().to_string();
            assert!(error.contains(&path.display().to_string()), "{name}: {error}");
            assert!(error.contains(message), "{name}: {error}");
        }
    }

    #[test]
    fn missing_file_fails() {
        let path = cases().join("absent.tsv");
        let error = load(&path).unwrap_err().to_string();
        assert!(error.contains(&format!("cannot read Pelgrom coefficients {}", path.display())), "{error}");
    }

    #[test]
    fn deck_of_a_pmos() {
        let kit = crate::kit::open(&root().join("kits"), "sky130").unwrap();
        let device = kit.model("sky130_fd_pr__pfet_01v8_lvt").unwrap();
        let deck = deck(&kit, device, 7, 3).unwrap();
        assert!(deck.contains(".option seed=7\n"), "{deck}");
        assert!(deck.contains("sky130.lib.spice tt_mm\n"), "{deck}");
        assert!(deck.contains("vd d 0 -0.05\n"), "{deck}");
        assert!(deck.contains("vt1_2 d dt1_2 0\nXt1_2 dt1_2 g 0 0 sky130_fd_pr__pfet_01v8_lvt w=4 l=2 nf=1\n"), "{deck}");
        assert!(deck.contains("dc vg 0 -1.8 -0.01\nwrdata currents.txt i(vt0_0) i(vt0_1) i(vt0_2) i(vt1_0) i(vt1_1) i(vt1_2)\n"), "{deck}");
        assert!(!deck.contains('{'), "unfilled placeholder");
    }

    // ngspice runs

    fn open(kit: &str) -> Kit {
        crate::kit::open(&root().join("kits"), kit).unwrap()
    }

    #[test]
    fn seed_is_honoured() {
        let kit = open("sg13g2");
        let device = kit.model("sg13_lv_nmos").unwrap();
        let dir = scratch("seed");
        let run = |folder: &str, seed: u64| measure_device(&kit, device, &dir.join(folder), seed, 12).unwrap();
        let first = run("first", 3);
        let again = run("again", 3);
        let other = run("other", 4);
        println!("seed 3: {first:?}\nseed 3: {again:?}\nseed 4: {other:?}");
        assert_eq!(first, again);
        assert_ne!(first.avt_mv_um, other.avt_mv_um);
        assert_ne!(first.abeta_pct_um, other.abeta_pct_um);
    }

    /// Diode-connected pairs at equal current, seed 2, at a third area.
    fn pair_check(kit_name: &str, model: &str) -> Option<String> {
        const PAIRS: usize = 30;
        const W_UM: f64 = 2.0;
        const L_UM: f64 = 1.0;
        const CURRENT_UA: f64 = 2.0;
        const PAIR_SEED: u32 = 2;
        let kit = open(kit_name);
        let device = kit.model(model).unwrap();
        let sign = sign(device);
        let dir = scratch(&format!("pair_{model}"));
        let coefficients = measure_device(&kit, device, &dir.join("measure"), 1, INSTANCES).unwrap();

        // pairs
        let spice = &kit.devices.spice;
        let mut lines = String::new();
        let mut gates = Vec::new();
        for pair in 0..PAIRS {
            for side in ["a", "b"] {
                let node = format!("{side}{pair}");
                let instance = spice
                    .instance
                    .replace("{name}", &node)
                    .replace("{d}", &node)
                    .replace("{g}", &node)
                    .replace("{s}", "0")
                    .replace("{b}", "0")
                    .replace("{model}", model)
                    .replace("{w_um}", &W_UM.to_string())
                    .replace("{l_um}", &L_UM.to_string())
                    .replace("{fingers}", "1");
                lines.push_str(&format!("g{node} 0 {node} ctl 0 {}\n{instance}\n", sign * 1e-6));
                gates.push(format!("v({node})"));
            }
        }
        // vc sets every drain current in uA; the second point, 10 % higher, gives ID/gm
        let deck = format!(
            "* direct pair run: {model}\n.option seed={PAIR_SEED}\n{lib}\n.temp {TEMP}\nvc ctl 0 {CURRENT_UA}\n{lines}.control\necho \"seed $rndseed\"\nset wr_singlescale\nset wr_vecnames\ndc vc {CURRENT_UA} {high} {step}\nwrdata gates.txt {gates}\n.endc\n.end\n",
            lib = spice::lib_line(&spice.lib_mismatch, "tt"),
            high = 1.1 * CURRENT_UA,
            step = 0.1 * CURRENT_UA,
            gates = gates.join(" "),
        );
        let pair_dir = dir.join("pairs");
        spice::run(&kit, &pair_dir, &deck).unwrap();
        check_seed_taken(&pair_dir.join("ngspice.log"), PAIR_SEED).unwrap();
        let path = pair_dir.join("gates.txt");
        let columns = Columns::read(&path).unwrap();
        let gate = |node: String| -> Vec<f64> { columns.column(&format!("v({node})"), &path).unwrap().iter().map(|value| sign * value).collect() };
        let mut differences_mv = Vec::new();
        let mut slopes = Vec::new();
        for pair in 0..PAIRS {
            let (a, b) = (gate(format!("a{pair}")), gate(format!("b{pair}")));
            assert_eq!(a.len(), 2, "{}", path.display());
            differences_mv.push(1e3 * (a[0] - b[0]));
            slopes.push((a[1] - a[0]) / 1.1f64.ln());
            slopes.push((b[1] - b[0]) / 1.1f64.ln());
        }
        let (_, measured) = mean_and_sigma(&differences_mv);
        let (id_over_gm, _) = mean_and_sigma(&slopes);
        let vt_term = coefficients.avt_mv_um;
        let beta_term = coefficients.abeta_pct_um / 100.0 * 1e3 * id_over_gm;
        let predicted = (vt_term.powi(2) + beta_term.powi(2)).sqrt() / (W_UM * L_UM).sqrt();
        let ratio = measured / predicted;
        println!(
            "{model}: A_VT {:.3} mV um, A_beta {:.4} % um, ID/gm {:.1} mV; sigma(dVGS) of {PAIRS} pairs at {W_UM} um / {L_UM} um: predicted {predicted:.3} mV (VT term {:.3}, beta term {:.3}), measured {measured:.3} mV, ratio {ratio:.3}",
            coefficients.avt_mv_um,
            coefficients.abeta_pct_um,
            1e3 * id_over_gm,
            vt_term / (W_UM * L_UM).sqrt(),
            beta_term / (W_UM * L_UM).sqrt(),
        );
        ((ratio - 1.0).abs() > 0.35).then(|| format!("{model}: measured {measured:.3} mV against predicted {predicted:.3} mV (ratio {ratio:.3})"))
    }

    /// Standard deviation of the gate voltage difference of the pairs against
    /// sqrt(A_VT^2 + (A_beta ID/gm)^2) / sqrt(W L) from the measured coefficients. SKY130's LVT
    /// PMOS is in because its curve bends where the coefficients are taken.
    #[test]
    fn pelgrom_against_a_direct_pair_run() {
        let cases = [("sg13g2", "sg13_lv_nmos"), ("sky130", "sky130_fd_pr__nfet_01v8"), ("sky130", "sky130_fd_pr__pfet_01v8_lvt")];
        // one ngspice run a case at a time, side by side
        let misses: Vec<String> = std::thread::scope(|scope| {
            let runs: Vec<_> = cases.iter().map(|(kit, model)| scope.spawn(move || pair_check(kit, model))).collect();
            runs.into_iter().filter_map(|run| run.join().unwrap()).collect()
        });
        assert!(misses.is_empty(), "outside 35 %: {}", misses.join("; "));
    }
}
