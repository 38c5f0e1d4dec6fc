//! gm/ID tables: reading, writing and interpolated lookup (format in doc/tables.rst).

// The lookups by bias and by gm/ID serve the tests; the model uses the span lookups.
#![allow(dead_code)]

use anyhow::{anyhow, bail, Context, Result};
use std::collections::HashSet;
use std::fmt::Write as _;
use std::fs;
use std::io::Write as _;
use std::path::{Path, PathBuf};

pub const COLUMNS: [&str; 13] = ["id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgs", "cgd", "cdb", "sth", "sfl", "fexp"];

/// Index of gds in COLUMNS
pub const GDS: usize = 2;

/// Columns interpolated in their logarithm where every point of the cell is positive, in the order of COLUMNS.
const LOG_COLUMNS: [bool; 13] = [true, true, true, true, false, false, false, false, false, false, true, true, false];

/// Columns that must be positive everywhere. gm, gds and gmb are not among them, because an
/// off device's gate-induced drain leakage can turn gm negative (sg13_lv_pmos at VGS 0).
const POSITIVE_COLUMNS: [bool; 13] = [true, false, false, false, false, false, true, false, false, false, true, true, false];

const HEADER_TAG: &str = "# temvc table:";
const END_TAG: &str = "# end:";

#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    pub kit: String,
    pub device: String,
    pub corner: String,
    pub temp: f64,
    pub vdd: f64,
    pub w_um: f64,
    pub fingers: u32,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Axis {
    L,
    Vsb,
    Vds,
    Vgs,
}

#[derive(Debug, Clone, Copy)]
pub struct Bias {
    pub l_um: f64,
    pub vsb: f64,
    pub vds: f64,
    pub vgs: f64,
}

#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Row {
    pub id: f64,
    pub gm: f64,
    pub gds: f64,
    pub gmb: f64,
    pub vth: f64,
    pub vdsat: f64,
    pub cgg: f64,
    pub cgs: f64,
    pub cgd: f64,
    pub cdb: f64,
    pub sth: f64,
    pub sfl: f64,
    pub fexp: f64,
}

pub struct Table {
    pub path: PathBuf,
    pub header: Header,
    /// L, VSB, VDS, VGS, in the order of Axis::ALL.
    axes: [Vec<f64>; 4],
    /// Spacing of each axis whose points are evenly spaced, so that a lookup finds its place
    /// by arithmetic
    steps: [Option<f64>; 4],
    rows: Vec<Row>,
    /// ln id of every row, apart from `logs` so that the operating-point solve, which reads
    /// nothing else, touches fewer cache lines
    log_id: Vec<f64>,
    /// ln of every positive value of the LOG_COLUMNS of every row, NaN elsewhere
    logs: Vec<[f64; 13]>,
}

/// Where a coordinate falls on its axis: one grid index when it hits a point, else the
/// two neighbours and the weight of the upper one.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Span {
    lower: usize,
    upper: usize,
    fraction: f64,
}

/// The interpolated drain current and its slopes along VSB, VDS and VGS (A/V), the slopes of
/// the interpolation itself, so that a Newton step on a sum of such currents lands where the
/// interpolated sum is zero. On a grid point of VDS or VGS a slope is the one of the cell above
/// it (below it at the last point); on a grid point of VSB it is 0.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Current {
    pub id: f64,
    pub d_vsb: f64,
    pub d_vds: f64,
    pub d_vgs: f64,
}

/// Short form, so that an unwrap_err on a loaded table does not print every row.
impl std::fmt::Debug for Table {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        let shape: Vec<usize> = self.axes.iter().map(Vec::len).collect();
        formatter
            .debug_struct("Table")
            .field("path", &self.path)
            .field("header", &self.header)
            .field("shape", &shape)
            .finish_non_exhaustive()
    }
}

impl Axis {
    pub const ALL: [Axis; 4] = [Axis::L, Axis::Vsb, Axis::Vds, Axis::Vgs];

    /// The column name of the axis in a table file.
    pub fn name(self) -> &'static str {
        match self {
            Axis::L => "l_um",
            Axis::Vsb => "vsb",
            Axis::Vds => "vds",
            Axis::Vgs => "vgs",
        }
    }

    fn index(self) -> usize {
        self as usize
    }
}

impl Bias {
    fn coordinates(&self) -> [f64; 4] {
        [self.l_um, self.vsb, self.vds, self.vgs]
    }

    fn from_coordinates(coordinates: [f64; 4]) -> Bias {
        let [l_um, vsb, vds, vgs] = coordinates;
        Bias { l_um, vsb, vds, vgs }
    }
}

impl std::fmt::Display for Bias {
    fn fmt(&self, formatter: &mut std::fmt::Formatter) -> std::fmt::Result {
        write!(formatter, "l_um {}, vsb {}, vds {}, vgs {}", self.l_um, self.vsb, self.vds, self.vgs)
    }
}

impl Row {
    pub fn get(&self, column: &str) -> Option<f64> {
        let index = COLUMNS.iter().position(|name| *name == column)?;
        Some(self.values()[index])
    }

    /// Values in the order of COLUMNS.
    pub fn from_values(values: &[f64; 13]) -> Row {
        let [id, gm, gds, gmb, vth, vdsat, cgg, cgs, cgd, cdb, sth, sfl, fexp] = *values;
        Row { id, gm, gds, gmb, vth, vdsat, cgg, cgs, cgd, cdb, sth, sfl, fexp }
    }

    /// Values in the order of COLUMNS.
    pub fn values(&self) -> [f64; 13] {
        [
            self.id, self.gm, self.gds, self.gmb, self.vth, self.vdsat, self.cgg, self.cgs, self.cgd, self.cdb, self.sth,
            self.sfl, self.fexp,
        ]
    }

    /// The first value that a table cannot hold, as a message without the file.
    fn fault(&self) -> Option<String> {
        let values = self.values();
        for (name, value) in COLUMNS.iter().zip(values) {
            if !value.is_finite() {
                return Some(format!("{name} = {} is not a finite number", number(value)));
            }
        }
        for (index, name) in COLUMNS.iter().enumerate() {
            if POSITIVE_COLUMNS[index] && values[index] <= 0.0 {
                return Some(format!("{name} = {} is not positive", number(values[index])));
            }
        }
        None
    }
}

impl Header {
    fn line(&self) -> String {
        format!(
            "{HEADER_TAG} kit {}, device {}, corner {}, temp {}, vdd {}, w_um {}, fingers {}",
            self.kit, self.device, self.corner, self.temp, self.vdd, self.w_um, self.fingers
        )
    }

    fn parse(line: &str) -> Result<Header> {
        let body = line.strip_prefix(HEADER_TAG).context("does not start with '# temvc table:'")?;
        let fields: Vec<&str> = body.split(',').map(str::trim).collect();
        let keys = ["kit", "device", "corner", "temp", "vdd", "w_um", "fingers"];
        if fields.len() != keys.len() {
            bail!("{} fields, expected {} ({})", fields.len(), keys.len(), keys.join(", "));
        }
        let mut values = Vec::new();
        for (field, key) in fields.iter().zip(keys) {
            match field.split_once(char::is_whitespace) {
                Some((name, value)) if name == key && !value.trim().is_empty() => values.push(value.trim()),
                _ => bail!("field '{field}' should be '{key}' and a value"),
            }
        }
        let number = |index: usize| -> Result<f64> {
            let text = values[index];
            text.parse::<f64>().map_err(|_| anyhow!("{} '{text}' is not a number", keys[index]))
        };
        let header = Header {
            kit: values[0].to_string(),
            device: values[1].to_string(),
            corner: values[2].to_string(),
            temp: number(3)?,
            vdd: number(4)?,
            w_um: number(5)?,
            fingers: values[6].parse().map_err(|_| anyhow!("fingers '{}' is not a whole number", values[6]))?,
        };
        header.check()?;
        Ok(header)
    }

    fn check(&self) -> Result<()> {
        for (key, text) in [("kit", &self.kit), ("device", &self.device), ("corner", &self.corner)] {
            if text.is_empty() || text.contains(|c: char| c == ',' || c.is_whitespace()) {
                bail!("{key} '{text}' must be one word without commas");
            }
        }
        for (key, value) in [("temp", self.temp), ("vdd", self.vdd), ("w_um", self.w_um)] {
            if !value.is_finite() {
                bail!("{key} {value} is not a finite number");
            }
        }
        if self.w_um <= 0.0 || self.fingers == 0 {
            bail!("w_um {} and fingers {} must be positive", self.w_um, self.fingers);
        }
        Ok(())
    }
}

/// One data row as read, with the line it came from.
struct ReadRow {
    line: usize,
    bias: [f64; 4],
    row: Row,
}

impl Table {
    /// Build from axes (each strictly increasing) and rows in file order (len = product of axis lengths); same checks as load.
    pub fn from_grid(
        path: PathBuf,
        header: Header,
        l_um: Vec<f64>,
        vsb: Vec<f64>,
        vds: Vec<f64>,
        vgs: Vec<f64>,
        rows: Vec<Row>,
    ) -> Result<Table> {
        let file = path.display().to_string();
        header.check().with_context(|| format!("{file}: header"))?;
        let axes = [l_um, vsb, vds, vgs];

        for axis in Axis::ALL {
            let values = &axes[axis.index()];
            let name = axis.name();
            if values.is_empty() {
                bail!("{file}: axis {name} is empty");
            }
            if let Some(value) = values.iter().find(|value| !value.is_finite()) {
                bail!("{file}: axis {name} holds {value}, not a finite number");
            }
            if let Some(pair) = values.windows(2).find(|pair| pair[1] <= pair[0]) {
                bail!("{file}: axis {name} is not strictly increasing ({} after {})", pair[1], pair[0]);
            }
        }
        if axes[0][0] <= 0.0 {
            bail!("{file}: l_um {} is not positive", axes[0][0]);
        }

        let points: usize = axes.iter().map(Vec::len).product();
        if rows.len() != points {
            let shape: Vec<String> = axes.iter().map(|values| values.len().to_string()).collect();
            bail!("{file}: {} rows for a grid of {} = {points} points", rows.len(), shape.join(" x "));
        }

        let steps = axes.each_ref().map(|values| even_step(values));
        let logs: Vec<[f64; 13]> = rows
            .iter()
            .map(|row| {
                let values = row.values();
                std::array::from_fn(|column| if LOG_COLUMNS[column] && values[column] > 0.0 { values[column].ln() } else { f64::NAN })
            })
            .collect();
        let log_id = logs.iter().map(|logs| logs[0]).collect();
        let table = Table { path, header, axes, steps, rows, log_id, logs };
        for (index, row) in table.rows.iter().enumerate() {
            if let Some(fault) = row.fault() {
                bail!("{file}: {fault} at {}", table.bias_of(index));
            }
        }
        Ok(table)
    }

    pub fn load(path: &Path) -> Result<Table> {
        let file = path.display().to_string();
        let text = fs::read_to_string(path).with_context(|| format!("cannot read table {file}"))?;
        if !text.lines().any(|line| line.starts_with(END_TAG)) {
            bail!("{file}: no '# end: N rows' line, so the file is cut short");
        }

        let mut header = None;
        let mut order: Option<[usize; 17]> = None;
        let mut end = None;
        let mut read = Vec::new();
        for (index, line) in text.lines().enumerate() {
            let number = index + 1;
            let at = |message: String| anyhow!("{file}: line {number}: {message}");

            // tagged lines and comments
            if line.starts_with(HEADER_TAG) {
                if header.is_some() {
                    return Err(at("second header line".into()));
                }
                header = Some(Header::parse(line).map_err(|error| at(format!("header line: {error}")))?);
                continue;
            }
            if let Some(body) = line.strip_prefix(END_TAG) {
                if end.is_some() {
                    return Err(at("second end line".into()));
                }
                let count = end_count(body);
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
            let Some(order) = order else {
                if header.is_none() {
                    return Err(at("the column line comes before any '# temvc table:' header line".into()));
                }
                order = Some(column_order(&fields).map_err(|error| at(error.to_string()))?);
                continue;
            };

            // data row
            if fields.len() != 17 {
                return Err(at(format!("{} fields, expected 17", fields.len())));
            }
            let mut values = [0.0; 17];
            for (field, slot) in fields.iter().zip(order) {
                let name = if slot < 4 { Axis::ALL[slot].name() } else { COLUMNS[slot - 4] };
                let value: f64 = field.parse().map_err(|_| at(format!("{name} '{field}' is not a number")))?;
                if !value.is_finite() {
                    return Err(at(format!("{name} '{field}' is not a finite number")));
                }
                values[slot] = value;
            }
            // -0 is taken as 0 so that the grid checks see one point
            let bias = [values[0] + 0.0, values[1] + 0.0, values[2] + 0.0, values[3] + 0.0];
            let row = Row::from_values(values[4..].try_into().expect("17 = 4 + 13"));
            if let Some(fault) = row.fault() {
                return Err(at(format!("{fault} at {}", Bias::from_coordinates(bias))));
            }
            read.push(ReadRow { line: number, bias, row });
        }

        let Some(header) = header else {
            bail!("{file}: no '# temvc table:' header line");
        };
        if order.is_none() {
            bail!("{file}: no column line");
        }
        let end = end.expect("end line found above");
        if read.len() != end {
            bail!("{file}: {} data rows, but the end line gives {end}", read.len());
        }
        if read.is_empty() {
            bail!("{file}: no data rows");
        }

        let axes = grid_axes(&read).map_err(|error| anyhow!("{file}: {error}"))?;
        let [l_um, vsb, vds, vgs] = axes;
        let rows = read.into_iter().map(|read| read.row).collect();
        Table::from_grid(path.to_path_buf(), header, l_um, vsb, vds, vgs, rows)
    }

    /// Writes under a temporary name in the same folder and renames it when whole.
    pub fn write(&self, path: &Path) -> Result<()> {
        let file = path.display().to_string();
        self.header.check().with_context(|| format!("{file}: header"))?;
        let name = path.file_name().with_context(|| format!("{file}: not a file name"))?;
        let folder = match path.parent() {
            Some(parent) if !parent.as_os_str().is_empty() => parent.to_path_buf(),
            _ => PathBuf::from("."),
        };
        fs::create_dir_all(&folder).with_context(|| format!("cannot create {}", folder.display()))?;

        // shortest round-trip formatting, so a table reads back bit for bit
        let mut text = String::new();
        writeln!(text, "{}", self.header.line())?;
        let names: Vec<&str> = Axis::ALL.iter().map(|axis| axis.name()).chain(COLUMNS).collect();
        writeln!(text, "{}", names.join("\t"))?;
        for (index, row) in self.rows.iter().enumerate() {
            let bias = self.bias_of(index).coordinates();
            let fields: Vec<String> =
                bias.iter().map(|value| value.to_string()).chain(row.values().iter().map(|value| format!("{value:e}"))).collect();
            writeln!(text, "{}", fields.join("\t"))?;
        }
        writeln!(text, "{END_TAG} {} rows", self.rows.len())?;

        let temporary = folder.join(format!(".{}.{}.tmp", name.to_string_lossy(), std::process::id()));
        let written = (|| -> std::io::Result<()> {
            let mut stream = fs::File::create(&temporary)?;
            stream.write_all(text.as_bytes())?;
            stream.sync_all()
        })();
        if let Err(error) = written.and_then(|_| fs::rename(&temporary, path)) {
            let _ = fs::remove_file(&temporary);
            return Err(error).with_context(|| format!("cannot write table {file}"));
        }
        Ok(())
    }

    pub fn axis(&self, axis: Axis) -> &[f64] {
        &self.axes[axis.index()]
    }

    /// The row at grid indices (l, vsb, vds, vgs), no interpolation.
    pub fn grid(&self, l: usize, vsb: usize, vds: usize, vgs: usize) -> Row {
        let indices = [l, vsb, vds, vgs];
        for axis in Axis::ALL {
            let length = self.axes[axis.index()].len();
            assert!(indices[axis.index()] < length, "{} index {} on an axis of {length}", axis.name(), indices[axis.index()]);
        }
        self.rows[self.flat(indices)]
    }

    /// The drain current alone, interpolated as `at` does.
    pub fn id_at(&self, bias: Bias) -> Result<f64> {
        Ok(self.current(&self.spans(bias)?).id)
    }

    /// Interpolated lookup; refuses any coordinate outside its axis.
    pub fn at(&self, bias: Bias) -> Result<Row> {
        Ok(self.interpolate(&self.spans(bias)?))
    }

    /// Where a coordinate falls on its axis; refuses one outside it. A device locates its fixed
    /// axes once and passes the spans to `current`, `row` and `value`.
    pub fn span(&self, axis: Axis, value: f64) -> Result<Span> {
        self.locate(axis, value)
    }

    pub fn spans(&self, bias: Bias) -> Result<[Span; 4]> {
        let coordinates = bias.coordinates();
        let mut spans = [Span { lower: 0, upper: 0, fraction: 0.0 }; 4];
        for axis in Axis::ALL {
            spans[axis.index()] = self.locate(axis, coordinates[axis.index()])?;
        }
        Ok(spans)
    }

    /// The row at located coordinates.
    pub fn row(&self, spans: &[Span; 4]) -> Row {
        self.interpolate(spans)
    }

    /// One column at located coordinates, interpolated as `row` interpolates it.
    pub fn value(&self, spans: &[Span; 4], column: usize) -> f64 {
        let lower = spans.map(|span| span.lower);
        if spans.iter().all(|span| span.lower == span.upper) {
            return self.rows[self.flat(lower)].values()[column];
        }
        let (points, count) = self.corners(spans);
        self.column_at(&points[..count], column)
    }

    /// The drain current and its slopes at located coordinates. The current is interpolated in
    /// its logarithm, which is positive at every point, as `at` does.
    pub fn current(&self, spans: &[Span; 4]) -> Current {
        // each axis as one point, or two with their weights and the weights' slopes
        let mut points = [[(0usize, 0.0f64, 0.0f64); 2]; 4];
        let mut counts = [1usize; 4];
        for (position, span) in spans.iter().enumerate() {
            let values = &self.axes[position];
            // L is never solved for, and a VSB on a grid point is the rail, so neither needs
            // a slope there
            let cell = if span.lower != span.upper {
                Some((span.lower, span.upper, span.fraction))
            } else if position < 2 || values.len() == 1 {
                None
            } else if span.lower + 1 < values.len() {
                Some((span.lower, span.lower + 1, 0.0))
            } else {
                Some((span.lower - 1, span.lower, 1.0))
            };
            match cell {
                None => points[position][0] = (span.lower, 1.0, 0.0),
                Some((lower, upper, fraction)) => {
                    // L is interpolated in 1/L and is never solved for, so its slope is not kept
                    let width = values[upper] - values[lower];
                    let slope = if position == 0 { 0.0 } else { 1.0 / width };
                    points[position] = [(lower, 1.0 - fraction, -slope), (upper, fraction, slope)];
                    counts[position] = 2;
                }
            }
        }

        let [vsb_length, vds_length, vgs_length] = [self.axes[1].len(), self.axes[2].len(), self.axes[3].len()];
        let mut sum = 0.0;
        let mut slopes = [0.0; 3];
        for &(l, l_weight, _) in &points[0][..counts[0]] {
            for &(vsb, vsb_weight, vsb_slope) in &points[1][..counts[1]] {
                for &(vds, vds_weight, vds_slope) in &points[2][..counts[2]] {
                    let base = ((l * vsb_length + vsb) * vds_length + vds) * vgs_length;
                    for &(vgs, vgs_weight, vgs_slope) in &points[3][..counts[3]] {
                        let log_id = self.log_id[base + vgs];
                        sum += l_weight * vsb_weight * vds_weight * vgs_weight * log_id;
                        slopes[0] += l_weight * vsb_slope * vds_weight * vgs_weight * log_id;
                        slopes[1] += l_weight * vsb_weight * vds_slope * vgs_weight * log_id;
                        slopes[2] += l_weight * vsb_weight * vds_weight * vgs_slope * log_id;
                    }
                }
            }
        }
        let id = sum.exp();
        Current { id, d_vsb: id * slopes[0], d_vds: id * slopes[1], d_vgs: id * slopes[2] }
    }

    /// Finds VGS where gm/ID equals gm_id at the given L, VSB and VDS (on the branch where gm/ID falls with VGS, i.e. from weak towards strong inversion); returns that VGS and the interpolated row.
    pub fn at_gm_id(&self, gm_id: f64, l_um: f64, vsb: f64, vds: f64) -> Result<(f64, Row)> {
        let file = self.path.display();
        if !gm_id.is_finite() || gm_id <= 0.0 {
            bail!("{file}: gm/ID {gm_id} /V is not a positive number");
        }
        let mut spans = [Span { lower: 0, upper: 0, fraction: 0.0 }; 4];
        for (axis, value) in [(Axis::L, l_um), (Axis::Vsb, vsb), (Axis::Vds, vds)] {
            spans[axis.index()] = self.locate(axis, value)?;
        }
        let vgs_axis = self.axis(Axis::Vgs);
        let ratio = |vgs: f64| -> Result<f64> {
            let row = self.at(Bias { l_um, vsb, vds, vgs })?;
            Ok(row.gm / row.id)
        };

        // falling branch, from the peak to the last point
        // With L, VSB and VDS fixed, ln gm and ln id are linear in VGS between grid points, so
        // gm/ID is monotonic there and its extremes lie on the grid.
        let ratios: Vec<f64> = (0..vgs_axis.len())
            .map(|index| {
                spans[Axis::Vgs.index()] = Span { lower: index, upper: index, fraction: 0.0 };
                let row = self.interpolate(&spans);
                row.gm / row.id
            })
            .collect();
        let peak = (0..ratios.len()).fold(0, |best, index| if ratios[index] > ratios[best] { index } else { best });
        let branch = &ratios[peak..];
        let highest = ratios[peak];
        let lowest = branch.iter().copied().fold(f64::INFINITY, f64::min);
        if gm_id > highest || gm_id < lowest {
            bail!(
                "{file}: gm/ID {gm_id} /V is outside the range {lowest} to {highest} /V that the falling branch \
                 (vgs {} to {}) covers at l_um {l_um}, vsb {vsb}, vds {vds}",
                vgs_axis[peak],
                vgs_axis[vgs_axis.len() - 1]
            );
        }

        // first bracketing interval from the peak up
        let mut found = None;
        for index in peak..ratios.len() {
            if ratios[index] == gm_id {
                found = Some(vgs_axis[index]);
                break;
            }
            if index + 1 < ratios.len() && (ratios[index] - gm_id) * (ratios[index + 1] - gm_id) < 0.0 {
                found = Some(self.bisect(vgs_axis[index], vgs_axis[index + 1], ratios[index] > gm_id, gm_id, &ratio)?);
                break;
            }
        }
        let vgs = found.expect("a request within the branch's range is crossed in one of its intervals");
        Ok((vgs, self.at(Bias { l_um, vsb, vds, vgs })?))
    }

    /// Bisection on the interpolated gm/ID between two VGS values that bracket the request.
    fn bisect(&self, mut low: f64, mut high: f64, falling: bool, gm_id: f64, ratio: &dyn Fn(f64) -> Result<f64>) -> Result<f64> {
        for _ in 0..200 {
            let middle = 0.5 * (low + high);
            if middle <= low || middle >= high {
                break;
            }
            let value = ratio(middle)?;
            if value == gm_id {
                return Ok(middle);
            }
            if (value > gm_id) == falling {
                low = middle;
            } else {
                high = middle;
            }
        }
        Ok(0.5 * (low + high))
    }

    fn flat(&self, indices: [usize; 4]) -> usize {
        let [l, vsb, vds, vgs] = indices;
        ((l * self.axes[1].len() + vsb) * self.axes[2].len() + vds) * self.axes[3].len() + vgs
    }

    fn bias_of(&self, index: usize) -> Bias {
        let mut rest = index;
        let mut coordinates = [0.0; 4];
        for axis in Axis::ALL.iter().rev() {
            let values = &self.axes[axis.index()];
            coordinates[axis.index()] = values[rest % values.len()];
            rest /= values.len();
        }
        Bias::from_coordinates(coordinates)
    }

    fn locate(&self, axis: Axis, value: f64) -> Result<Span> {
        let values = self.axis(axis);
        let first = values[0];
        let last = values[values.len() - 1];
        if !value.is_finite() {
            bail!("{}: {} {value} is not a finite number", self.path.display(), axis.name());
        }
        if value < first || value > last {
            bail!(
                "{}: {} {value} is outside the table's range {first} to {last}; the table is never extrapolated",
                self.path.display(),
                axis.name()
            );
        }

        // the first point at or above the value
        let upper = match self.steps[axis.index()] {
            Some(step) => {
                let mut guess = (((value - first) / step).ceil().max(0.0) as usize).min(values.len() - 1);
                while guess > 0 && values[guess - 1] >= value {
                    guess -= 1;
                }
                while values[guess] < value {
                    guess += 1;
                }
                guess
            }
            None => values.partition_point(|point| *point < value),
        };
        if values[upper] == value {
            return Ok(Span { lower: upper, upper, fraction: 0.0 });
        }
        let lower = upper - 1;
        let (below, above) = (values[lower], values[upper]);

        // L is interpolated in 1/L, since the current goes roughly as 1/L
        let fraction = match axis {
            Axis::L => (1.0 / value - 1.0 / below) / (1.0 / above - 1.0 / below),
            _ => (value - below) / (above - below),
        };
        Ok(Span { lower, upper, fraction: fraction.clamp(0.0, 1.0) })
    }

    /// Calls `visit` with the weight and row index of every grid point around a lookup: two a
    /// spanned axis, one where the lookup sits on a grid point.
    fn each_corner(&self, spans: &[Span; 4], mut visit: impl FnMut(f64, usize)) {
        let lower = spans.map(|span| span.lower);
        for corner in 0..16 {
            let mut indices = lower;
            let mut weight = 1.0;
            let mut skip = false;
            for (position, span) in spans.iter().enumerate() {
                let upper = corner >> (3 - position) & 1 == 1;
                if span.lower == span.upper {
                    skip |= upper;
                } else if upper {
                    indices[position] = span.upper;
                    weight *= span.fraction;
                } else {
                    weight *= 1.0 - span.fraction;
                }
            }
            if !skip {
                visit(weight, self.flat(indices));
            }
        }
    }

    fn interpolate(&self, spans: &[Span; 4]) -> Row {
        let lower = spans.map(|span| span.lower);
        if spans.iter().all(|span| span.lower == span.upper) {
            return self.rows[self.flat(lower)];
        }

        let (points, count) = self.corners(spans);
        let sums: [f64; 13] = std::array::from_fn(|column| self.column_at(&points[..count], column));
        Row::from_values(&sums)
    }

    /// The weight and row index of every grid point around a lookup, and their count.
    fn corners(&self, spans: &[Span; 4]) -> ([(f64, usize); 16], usize) {
        let mut points = [(0.0, 0usize); 16];
        let mut count = 0;
        self.each_corner(spans, |weight, index| {
            points[count] = (weight, index);
            count += 1;
        });
        (points, count)
    }

    /// One column interpolated over those points: in its logarithm where the column is one of
    /// LOG_COLUMNS and positive at every point, else linearly.
    fn column_at(&self, points: &[(f64, usize)], column: usize) -> f64 {
        let logarithmic = LOG_COLUMNS[column] && points.iter().all(|&(_, index)| self.logs[index][column].is_finite());
        let mut sum = 0.0;
        for &(weight, index) in points {
            sum += weight * if logarithmic { self.logs[index][column] } else { self.rows[index].values()[column] };
        }
        if logarithmic {
            sum.exp()
        } else {
            sum
        }
    }
}

/// The spacing of an axis whose points lie on an even grid within a millionth of a step.
fn even_step(values: &[f64]) -> Option<f64> {
    if values.len() < 3 {
        return None;
    }
    let step = (values[values.len() - 1] - values[0]) / (values.len() - 1) as f64;
    let even = values.iter().enumerate().all(|(index, value)| (value - (values[0] + step * index as f64)).abs() <= 1e-6 * step);
    even.then_some(step)
}

/// Row count of an end line, the part after '# end:' ("17424 rows").
pub fn end_count(body: &str) -> Option<usize> {
    body.trim().strip_suffix("rows").map(str::trim).and_then(|count| count.parse::<usize>().ok())
}

/// Plain notation for ordinary magnitudes, exponent notation for the tiny ones of currents
/// and capacitances.
fn number(value: f64) -> String {
    let magnitude = value.abs();
    if value == 0.0 || !value.is_finite() || (1e-3..1e6).contains(&magnitude) {
        value.to_string()
    } else {
        format!("{value:e}")
    }
}

/// Maps each field of the column line to its slot: 0 to 3 for the axes, 4 on for COLUMNS.
fn column_order(fields: &[&str]) -> Result<[usize; 17]> {
    let names: Vec<&str> = Axis::ALL.iter().map(|axis| axis.name()).chain(COLUMNS).collect();
    let mut order = [0; 17];
    let mut seen = [false; 17];
    for (position, field) in fields.iter().enumerate() {
        let Some(slot) = names.iter().position(|name| name == field) else {
            bail!("column line: unknown column '{field}'");
        };
        if seen[slot] {
            bail!("column line: column {field} appears twice");
        }
        seen[slot] = true;
        if position < 17 {
            order[position] = slot;
        }
    }
    let missing: Vec<&str> = names.iter().zip(seen).filter(|(_, seen)| !seen).map(|(name, _)| *name).collect();
    if !missing.is_empty() {
        bail!("column line: missing column {}", missing.join(", "));
    }
    Ok(order)
}

/// Checks that the rows run through the full grid in file order, L outermost and VGS
/// innermost, and returns its axes.
fn grid_axes(read: &[ReadRow]) -> Result<[Vec<f64>; 4]> {
    let mut seen = HashSet::new();
    for (index, current) in read.iter().enumerate() {
        let point = Bias::from_coordinates(current.bias);
        if !seen.insert(current.bias.map(f64::to_bits)) {
            bail!("line {}: repeated point {point}", current.line);
        }
        if index == 0 {
            continue;
        }
        let previous = &read[index - 1];
        let changed = (0..4).find(|&axis| current.bias[axis] != previous.bias[axis]).expect("repeats refused above");
        if current.bias[changed] < previous.bias[changed] {
            bail!(
                "line {}: axis {} is not strictly increasing ({} after {} on line {})",
                current.line,
                Axis::ALL[changed].name(),
                current.bias[changed],
                previous.bias[changed],
                previous.line
            );
        }
    }

    // rows are now in strictly increasing order, so any shortfall is a missing point
    let mut axes: [Vec<f64>; 4] = Default::default();
    for (axis, values) in axes.iter_mut().enumerate() {
        *values = read.iter().map(|read| read.bias[axis]).collect();
        values.sort_by(f64::total_cmp);
        values.dedup();
    }
    let points: usize = axes.iter().map(Vec::len).product();
    if read.len() < points {
        for index in 0..points {
            let mut rest = index;
            let mut expected = [0.0; 4];
            for axis in (0..4).rev() {
                expected[axis] = axes[axis][rest % axes[axis].len()];
                rest /= axes[axis].len();
            }
            let found = read.get(index);
            if found.map(|read| read.bias) != Some(expected) {
                let place = match found {
                    Some(read) => format!("before line {}", read.line),
                    None => "at the end".to_string(),
                };
                bail!("missing point {} ({place})", Bias::from_coordinates(expected));
            }
        }
    }
    Ok(axes)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn cases() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("tests/cases/tables")
    }

    fn scratch(name: &str) -> PathBuf {
        // CARGO_TARGET_TMPDIR is only given to integration tests, so unit tests fall back to
        // target/tmp found from the test binary (target/PROFILE/deps/temvc-HASH).
        let folder = match option_env!("CARGO_TARGET_TMPDIR") {
            Some(folder) => PathBuf::from(folder),
            None => std::env::current_exe().unwrap().ancestors().nth(3).unwrap().join("tmp"),
        };
        // one folder per file, because tests run in parallel and one of them lists its folder
        let stem = Path::new(name).file_stem().unwrap();
        let folder = folder.join("table_tests").join(stem);
        fs::create_dir_all(&folder).unwrap();
        folder.join(name)
    }

    fn header() -> Header {
        Header {
            kit: "sg13g2".into(),
            device: "sg13_lv_nmos".into(),
            corner: "tt".into(),
            temp: 27.0,
            vdd: 1.2,
            w_um: 5.0,
            fingers: 1,
        }
    }

    const L_UM: [f64; 3] = [0.2, 0.5, 1.0];
    const VSB: [f64; 2] = [0.0, 0.3];
    const VDS: [f64; 2] = [0.1, 0.6];

    fn vgs_axis() -> Vec<f64> {
        (0..=24).map(|step| step as f64 * 0.05).collect()
    }

    /// EKV-like current with a leakage floor, so gm/ID peaks just above VGS = 0 and then
    /// falls. vth, cgg and sth are affine in (1/L, VSB, VDS, VGS), the latter in its
    /// logarithm, so interpolation reproduces them anywhere inside the grid.
    fn analytic(bias: Bias) -> Row {
        let Bias { l_um, vsb, vds, vgs } = bias;
        let slope = 1.3;
        let thermal = 0.02585;
        let vth = 0.35 + 0.1 * vsb - 0.02 * vds + 0.01 / l_um;
        let spec = 5e-6 / l_um;
        let x = (vgs - vth) / (2.0 * slope * thermal);
        let inversion = x.exp().ln_1p();
        let sigmoid = 1.0 / (1.0 + (-x).exp());
        let modulation = 1.0 + 0.1 * vds / l_um;
        let gm = spec * inversion * sigmoid / (slope * thermal) * modulation;
        let id = spec * inversion * inversion * modulation + 1e-11;
        Row {
            id,
            gm,
            gds: 0.1 * id / l_um,
            gmb: 0.2 * gm,
            vth,
            vdsat: 0.05 + 0.5 * (vgs - vth).max(0.0),
            cgg: 1e-15 * (1.0 + 2.0 / l_um + 0.5 * vsb + 0.3 * vds + vgs),
            cgs: 0.7e-15 * (1.0 + vgs),
            cgd: 0.5e-15,
            cdb: 2e-15 + 0.5e-15 * vds,
            sth: 1e-24 * (2.0 * vgs + 0.5 * vds - 0.3 * vsb + 0.1 / l_um).exp(),
            sfl: 1e-22 * gm * gm / l_um,
            fexp: 1.0,
        }
    }

    /// Builds the synthetic table, writes it and loads it back.
    fn synthetic(name: &str) -> Table {
        let vgs = vgs_axis();
        let mut rows = Vec::new();
        for l_um in L_UM {
            for vsb in VSB {
                for vds in VDS {
                    for &vgs in &vgs {
                        rows.push(analytic(Bias { l_um, vsb, vds, vgs }));
                    }
                }
            }
        }
        let path = scratch(name);
        let table = Table::from_grid(path.clone(), header(), L_UM.to_vec(), VSB.to_vec(), VDS.to_vec(), vgs, rows).unwrap();
        table.write(&path).unwrap();
        Table::load(&path).unwrap()
    }

    fn close(value: f64, expected: f64, tolerance: f64) -> bool {
        (value - expected).abs() <= tolerance * expected.abs()
    }

    fn message(result: Result<impl Sized>) -> String {
        match result {
            Ok(_) => panic!("expected an error"),
            Err(error) => format!("{error:#}"),
        }
    }

    #[test]
    fn good_case_loads() {
        let path = cases().join("good.tsv");
        let table = Table::load(&path).unwrap();
        assert_eq!(table.header, header());
        assert_eq!(table.axis(Axis::L), [0.13, 0.5]);
        assert_eq!(table.axis(Axis::Vsb), [0.0, 0.4]);
        assert_eq!(table.axis(Axis::Vds), [0.1, 0.6]);
        assert_eq!(table.axis(Axis::Vgs), [0.0, 0.3, 0.6, 0.9]);
        let row = table.grid(1, 0, 1, 2);
        assert_eq!(row.id, 1.450423e-04);
        assert_eq!(row.get("cgg"), Some(4.0e-15));
        assert_eq!(row.get("l_um"), None);
    }

    #[test]
    fn garbled_cases_are_refused() {
        let expected: [(&str, &[&str]); 16] = [
            ("missing_column.tsv", &["line 4", "missing column gmb"]),
            ("repeated_column.tsv", &["line 4", "column gm appears twice"]),
            ("nan_value.tsv", &["line 10", "gm 'NaN' is not a finite number"]),
            ("infinite_value.tsv", &["line 14", "cgd 'inf' is not a finite number"]),
            ("unparsed_value.tsv", &["line 8", "vth '0.4.1' is not a number"]),
            ("short_row.tsv", &["line 12", "16 fields, expected 17"]),
            ("no_header.tsv", &["line 3", "before any '# temvc table:' header line"]),
            ("garbled_header.tsv", &["line 3", "header line", "fingers 'one' is not a whole number"]),
            ("truncated.tsv", &["no '# end: N rows' line", "cut short"]),
            ("end_count.tsv", &["32 data rows", "end line gives 31"]),
            ("vgs_not_increasing.tsv", &["line 7", "axis vgs is not strictly increasing", "0.3 after 0.6"]),
            ("repeated_point.tsv", &["line 8", "repeated point l_um 0.13, vsb 0, vds 0.1, vgs 0.6"]),
            ("missing_point.tsv", &["missing point l_um 0.13, vsb 0.4, vds 0.1, vgs 0.3", "before line 14"]),
            ("id_zero.tsv", &["line 17", "id = 0 is not positive", "l_um 0.13, vsb 0.4, vds 0.6, vgs 0"]),
            ("cgg_negative.tsv", &["line 35", "cgg = -1e-15 is not positive", "l_um 0.5, vsb 0.4, vds 0.6, vgs 0.6"]),
            ("good.tsv", &[]),
        ];
        for (name, fragments) in expected {
            let path = cases().join(name);
            if fragments.is_empty() {
                Table::load(&path).unwrap();
                continue;
            }
            let text = message(Table::load(&path));
            assert!(text.contains(&path.display().to_string()), "{name}: file not named in '{text}'");
            for fragment in fragments {
                assert!(text.contains(fragment), "{name}: '{fragment}' not in '{text}'");
            }
        }
    }

    #[test]
    fn lookups_stay_inside_every_axis() {
        let table = synthetic("range.tsv");
        let file = table.path.display().to_string();
        let inside = Bias { l_um: 0.5, vsb: 0.1, vds: 0.3, vgs: 0.5 };
        for axis in Axis::ALL {
            let values = table.axis(axis).to_vec();
            let (first, last) = (values[0], values[values.len() - 1]);
            let span = last - first;
            let with = |value: f64| {
                let mut coordinates = inside.coordinates();
                coordinates[axis.index()] = value;
                Bias::from_coordinates(coordinates)
            };

            for end in [first, last] {
                let row = table.at(with(end)).unwrap();
                assert!(row.id > 0.0);
            }

            for past in [first - 1e-6 * span, last + 1e-6 * span, first - 1e-9, last + 1e-9] {
                let text = message(table.at(with(past)));
                for fragment in [file.clone(), axis.name().to_string(), past.to_string(), format!("range {first} to {last}")] {
                    assert!(text.contains(&fragment), "'{fragment}' not in '{text}'");
                }
            }

            for odd in [f64::NAN, f64::INFINITY] {
                let text = message(table.at(with(odd)));
                assert!(text.contains("not a finite number") && text.contains(axis.name()), "{text}");
            }

            // the lookups that the solve uses refuse the same points, naming the table
            for past in [first - 1e-9, last + 1e-9, f64::NAN] {
                for text in [message(table.id_at(with(past))), message(table.span(axis, past))] {
                    assert!(text.contains(&file) && text.contains(axis.name()), "'{text}'");
                    assert!(text.contains("outside the table's range") || text.contains("not a finite number"), "'{text}'");
                }
            }
        }
    }

    #[test]
    fn grid_points_are_returned_exactly() {
        let table = synthetic("exact.tsv");
        for (l, &l_um) in L_UM.iter().enumerate() {
            for (vgs, &vgs_value) in vgs_axis().iter().enumerate().step_by(5) {
                let row = table.at(Bias { l_um, vsb: 0.3, vds: 0.1, vgs: vgs_value }).unwrap();
                assert_eq!(row, table.grid(l, 1, 0, vgs));
            }
        }
    }

    #[test]
    fn midway_in_vgs_gives_mean_or_geometric_mean() {
        let table = synthetic("midway_vgs.tsv");
        let vgs = table.axis(Axis::Vgs).to_vec();
        for index in [0, 7, 23] {
            let low = table.grid(1, 1, 0, index);
            let high = table.grid(1, 1, 0, index + 1);
            let middle = 0.5 * (vgs[index] + vgs[index + 1]);
            let row = table.at(Bias { l_um: 0.5, vsb: 0.3, vds: 0.1, vgs: middle }).unwrap();
            for column in ["vth", "vdsat", "cgg", "cgs", "cdb"] {
                let mean = 0.5 * (low.get(column).unwrap() + high.get(column).unwrap());
                assert!(close(row.get(column).unwrap(), mean, 1e-12), "{column} at vgs {middle}");
            }
            for column in ["id", "gm", "gds", "gmb", "sth", "sfl"] {
                let geometric = (low.get(column).unwrap() * high.get(column).unwrap()).sqrt();
                assert!(close(row.get(column).unwrap(), geometric, 1e-12), "{column} at vgs {middle}");
            }
        }
    }

    #[test]
    fn midway_in_one_over_l() {
        let table = synthetic("midway_l.tsv");
        let (short, long) = (L_UM[0], L_UM[1]);
        let l_um = 2.0 / (1.0 / short + 1.0 / long);
        let vgs = table.axis(Axis::Vgs)[8];
        let row = table.at(Bias { l_um, vsb: 0.0, vds: 0.6, vgs }).unwrap();
        let low = table.grid(0, 0, 1, 8);
        let high = table.grid(1, 0, 1, 8);
        assert!(close(row.cgg, 0.5 * (low.cgg + high.cgg), 1e-12));
        assert!(close(row.vth, 0.5 * (low.vth + high.vth), 1e-12));
        assert!(close(row.id, (low.id * high.id).sqrt(), 1e-12));
        assert!(close(row.sfl, (low.sfl * high.sfl).sqrt(), 1e-12));

        // the arithmetic midpoint in L is not the midpoint in 1/L
        let plain = table.at(Bias { l_um: 0.5 * (short + long), vsb: 0.0, vds: 0.6, vgs }).unwrap();
        assert!(!close(plain.cgg, 0.5 * (low.cgg + high.cgg), 1e-3));
    }

    #[test]
    fn off_grid_lookup_reproduces_affine_columns() {
        let table = synthetic("affine.tsv");
        for bias in [
            Bias { l_um: 0.3, vsb: 0.07, vds: 0.25, vgs: 0.433 },
            Bias { l_um: 0.77, vsb: 0.29, vds: 0.55, vgs: 1.01 },
        ] {
            let row = table.at(bias).unwrap();
            let expected = analytic(bias);
            assert!(close(row.vth, expected.vth, 1e-12), "vth at {bias}");
            assert!(close(row.cgg, expected.cgg, 1e-12), "cgg at {bias}");
            assert!(close(row.sth, expected.sth, 1e-12), "sth at {bias}");
        }
    }

    #[test]
    fn write_then_load_round_trips() {
        let table = synthetic("round_trip.tsv");
        let copy = scratch("round_trip_copy.tsv");
        table.write(&copy).unwrap();
        let again = Table::load(&copy).unwrap();
        assert_eq!(again.header, table.header);
        for axis in Axis::ALL {
            assert_eq!(again.axis(axis), table.axis(axis));
        }
        assert_eq!(again.rows, table.rows);

        // every value also survives against the analytic source, bit for bit
        let source = analytic(Bias { l_um: 0.2, vsb: 0.3, vds: 0.6, vgs: table.axis(Axis::Vgs)[7] });
        assert_eq!(again.grid(0, 1, 1, 7), source);

        let leftovers: Vec<_> = fs::read_dir(copy.parent().unwrap())
            .unwrap()
            .map(|entry| entry.unwrap().file_name().to_string_lossy().into_owned())
            .filter(|name| name.ends_with(".tmp"))
            .collect();
        assert!(leftovers.is_empty(), "{leftovers:?}");
    }

    #[test]
    fn good_case_round_trips() {
        let table = Table::load(&cases().join("good.tsv")).unwrap();
        let copy = scratch("good_copy.tsv");
        table.write(&copy).unwrap();
        let again = Table::load(&copy).unwrap();
        assert_eq!(again.rows, table.rows);
        assert_eq!(again.header, table.header);
    }

    #[test]
    fn from_grid_refuses_bad_grids() {
        let row = analytic(Bias { l_um: 0.5, vsb: 0.0, vds: 0.1, vgs: 0.5 });
        let path = scratch("never_written.tsv");
        let build = |vgs: Vec<f64>, rows: Vec<Row>| {
            Table::from_grid(path.clone(), header(), vec![0.5], vec![0.0], vec![0.1], vgs, rows)
        };
        assert!(message(build(vec![0.0, 0.2, 0.2], vec![row; 3])).contains("axis vgs is not strictly increasing"));
        assert!(message(build(vec![0.0, 0.2], vec![row; 3])).contains("3 rows for a grid of 1 x 1 x 1 x 2 = 2 points"));
        let mut bad = row;
        bad.sth = -1e-24;
        let text = message(build(vec![0.0, 0.2], vec![row, bad]));
        assert!(text.contains("sth = -1e-24 is not positive at l_um 0.5, vsb 0, vds 0.1, vgs 0.2"), "{text}");
        assert!(text.contains("never_written.tsv"), "{text}");
    }

    #[test]
    fn id_alone_equals_the_whole_row() {
        let table = Table::load(&cases().join("good.tsv")).unwrap();
        for bias in [
            Bias { l_um: 0.3, vsb: 0.13, vds: 0.37, vgs: 0.553 },
            Bias { l_um: 0.13, vsb: 0.0, vds: 0.1, vgs: 0.0 },
            Bias { l_um: 0.5, vsb: 0.4, vds: 0.6, vgs: 0.9 },
        ] {
            let whole = table.at(bias).unwrap().id;
            let alone = table.id_at(bias).unwrap();
            assert!((whole - alone).abs() <= 1e-12 * whole, "{bias}: {whole} against {alone}");
        }
        assert!(table.id_at(Bias { l_um: 0.5, vsb: 0.0, vds: 0.1, vgs: 0.95 }).is_err());
    }

    #[test]
    fn negative_gm_is_kept_and_interpolated_linearly() {
        let path = scratch("negative_gm.tsv");
        let mut off = analytic(Bias { l_um: 0.5, vsb: 0.0, vds: 0.1, vgs: 0.0 });
        let on = analytic(Bias { l_um: 0.5, vsb: 0.0, vds: 0.1, vgs: 0.2 });
        off.gm = -1e-12;
        let table = Table::from_grid(path, header(), vec![0.5], vec![0.0], vec![0.1], vec![0.0, 0.2], vec![off, on]).unwrap();
        let middle = table.at(Bias { l_um: 0.5, vsb: 0.0, vds: 0.1, vgs: 0.05 }).unwrap();
        let expected = 0.75 * off.gm + 0.25 * on.gm;
        assert!((middle.gm - expected).abs() <= 1e-9 * expected.abs(), "{} against {expected}", middle.gm);
        let logarithmic = (0.75 * off.id.ln() + 0.25 * on.id.ln()).exp();
        assert!((middle.id - logarithmic).abs() <= 1e-9 * logarithmic, "{} against {logarithmic}", middle.id);
    }

    /// The lookup as the first sizings made it: each axis located by binary search and the
    /// logarithm of every grid value around the point taken on every call.
    fn reference_row(table: &Table, bias: Bias) -> Row {
        let coordinates = bias.coordinates();
        let spans: [Span; 4] = std::array::from_fn(|position| {
            let values = &table.axes[position];
            let value = coordinates[position];
            let upper = values.partition_point(|point| *point < value);
            if values[upper] == value {
                return Span { lower: upper, upper, fraction: 0.0 };
            }
            let (below, above) = (values[upper - 1], values[upper]);
            let fraction = if position == 0 {
                (1.0 / value - 1.0 / below) / (1.0 / above - 1.0 / below)
            } else {
                (value - below) / (above - below)
            };
            Span { lower: upper - 1, upper, fraction: fraction.clamp(0.0, 1.0) }
        });
        let mut points = Vec::new();
        table.each_corner(&spans, |weight, index| points.push((weight, table.rows[index].values())));
        let mut sums = [0.0; 13];
        for (column, sum) in sums.iter_mut().enumerate() {
            let logarithmic = LOG_COLUMNS[column] && points.iter().all(|(_, values)| values[column] > 0.0);
            for (weight, values) in &points {
                *sum += weight * if logarithmic { values[column].ln() } else { values[column] };
            }
            if logarithmic {
                *sum = sum.exp();
            }
        }
        Row::from_values(&sums)
    }

    fn built_table(kit: &str, device: &str) -> Table {
        let path = PathBuf::from(env!("CARGO_MANIFEST_DIR")).join("build/tables").join(kit).join(format!("{device}_tt.tsv"));
        Table::load(&path).unwrap_or_else(|error| panic!("{error:#}; run make tables first"))
    }

    #[test]
    fn lookup_against_the_old_formula() {
        use rand::{Rng, SeedableRng};
        for (kit, device) in [("sg13g2", "sg13_lv_nmos"), ("sky130", "sky130_fd_pr__pfet_01v8_lvt")] {
            let table = built_table(kit, device);
            assert!(table.steps[Axis::Vgs.index()].is_some(), "{kit}: the VGS axis is evenly spaced");
            let mut random = rand_chacha::ChaCha8Rng::seed_from_u64(5);
            let ends: Vec<(f64, f64)> = Axis::ALL.iter().map(|axis| (table.axis(*axis)[0], *table.axis(*axis).last().unwrap())).collect();
            let mut biases: Vec<Bias> = (0..1000)
                .map(|_| Bias::from_coordinates(std::array::from_fn(|position| random.random_range(ends[position].0..=ends[position].1))))
                .collect();
            // grid points of VGS and VDS too, where the place on an even axis is found by arithmetic
            for (vgs, vds) in table.axis(Axis::Vgs).iter().step_by(7).zip(table.axis(Axis::Vds).iter().cycle()) {
                biases.push(Bias { l_um: table.axis(Axis::L)[1], vsb: 0.0, vds: *vds, vgs: *vgs });
            }
            for bias in biases {
                let expected = reference_row(&table, bias);
                let id = table.id_at(bias).unwrap();
                assert!((id - expected.id).abs() <= 1e-12 * expected.id, "{kit} {bias}: id {id} against {}", expected.id);
                let row = table.at(bias).unwrap();
                for (column, (value, reference)) in COLUMNS.iter().zip(row.values().iter().zip(expected.values())) {
                    assert!((value - reference).abs() <= 1e-12 * reference.abs(), "{kit} {bias}: {column} {value} against {reference}");
                }
                assert_eq!(table.value(&table.spans(bias).unwrap(), GDS), row.gds, "{kit} {bias}");
            }
        }
        assert_eq!(COLUMNS[GDS], "gds");
    }

    #[test]
    fn even_axes_are_found() {
        assert_eq!(even_step(&[0.0, 0.01, 0.02, 0.03]), Some(0.01));
        assert_eq!(even_step(&[0.0, 0.25, 0.5]), Some(0.25));
        assert_eq!(even_step(&[0.05, 0.1, 0.2, 0.3]), None);
        assert_eq!(even_step(&[0.13, 0.5]), None);
    }

    #[test]
    fn debug_form_is_short() {
        let table = Table::load(&cases().join("good.tsv")).unwrap();
        let text = format!("{table:?}");
        assert!(text.contains("shape: [2, 2, 2, 4]") && text.len() < 400, "{text}");
    }

    /// gm/ID at the grid points of VGS for one L, VSB and VDS.
    fn ratios(table: &Table, l_um: f64, vsb: f64, vds: f64) -> Vec<f64> {
        let vgs = table.axis(Axis::Vgs).to_vec();
        vgs.iter()
            .map(|&vgs| {
                let row = table.at(Bias { l_um, vsb, vds, vgs }).unwrap();
                row.gm / row.id
            })
            .collect()
    }

    #[test]
    fn gm_id_lookup_matches_request() {
        let table = synthetic("gm_id.tsv");
        for (l_um, vsb, vds) in [(0.5, 0.0, 0.6), (0.3, 0.1, 0.35), (1.0, 0.3, 0.1)] {
            let ratios = ratios(&table, l_um, vsb, vds);
            let peak = (0..ratios.len()).fold(0, |best, index| if ratios[index] > ratios[best] { index } else { best });
            assert!(peak > 0 && peak + 1 < ratios.len(), "peak at {peak}");
            for gm_id in [25.0, 15.0, 8.0, 4.0] {
                let (vgs, row) = table.at_gm_id(gm_id, l_um, vsb, vds).unwrap();
                assert!(close(row.gm / row.id, gm_id, 1e-3), "gm/ID {} for {gm_id}", row.gm / row.id);
                assert!(vgs >= table.axis(Axis::Vgs)[peak]);
                assert_eq!(row, table.at(Bias { l_um, vsb, vds, vgs }).unwrap());
            }
        }
    }

    #[test]
    fn gm_id_lookup_keeps_to_falling_branch() {
        let table = synthetic("gm_id_branch.tsv");
        let ratios = ratios(&table, 0.5, 0.0, 0.6);
        let peak = (0..ratios.len()).fold(0, |best, index| if ratios[index] > ratios[best] { index } else { best });

        // a value that the rising branch also crosses, between VGS = 0 and the peak
        let gm_id = 0.5 * (ratios[0] + ratios[peak]);
        let (vgs, _) = table.at_gm_id(gm_id, 0.5, 0.0, 0.6).unwrap();
        assert!(vgs > table.axis(Axis::Vgs)[peak], "vgs {vgs} on the rising side");
    }

    #[test]
    fn gm_id_lookup_refuses_requests_off_the_branch() {
        let table = synthetic("gm_id_range.tsv");
        let file = table.path.display().to_string();
        let ratios = ratios(&table, 0.5, 0.0, 0.6);
        let highest = ratios.iter().copied().fold(0.0, f64::max);
        let last = ratios[ratios.len() - 1];
        for gm_id in [highest * 1.01, last * 0.99] {
            let text = message(table.at_gm_id(gm_id, 0.5, 0.0, 0.6));
            for fragment in [file.clone(), format!("gm/ID {gm_id} /V"), format!("range {last} to {highest} /V")] {
                assert!(text.contains(&fragment), "'{fragment}' not in '{text}'");
            }
        }
        assert!(table.at_gm_id(highest, 0.5, 0.0, 0.6).is_ok());
        assert!(table.at_gm_id(last, 0.5, 0.0, 0.6).is_ok());
        assert!(message(table.at_gm_id(15.0, 2.0, 0.0, 0.6)).contains("l_um 2 is outside"));
        assert!(message(table.at_gm_id(f64::NAN, 0.5, 0.0, 0.6)).contains("not a positive number"));
    }

    #[test]
    fn gm_id_lookup_is_ordered() {
        let table = synthetic("gm_id_order.tsv");
        let (high, low) = (20.0, 10.0);
        let first = table.at_gm_id(high, 0.4, 0.2, 0.3).unwrap().0;
        let second = table.at_gm_id(low, 0.4, 0.2, 0.3).unwrap().0;
        let second_again = table.at_gm_id(low, 0.4, 0.2, 0.3).unwrap().0;
        let first_again = table.at_gm_id(high, 0.4, 0.2, 0.3).unwrap().0;
        assert_eq!(first, first_again);
        assert_eq!(second, second_again);
        assert!(first < second, "gm/ID {high} at vgs {first}, {low} at vgs {second}");
    }
}
