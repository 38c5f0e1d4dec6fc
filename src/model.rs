//! Equation model of the folded-VC OTA: DC operating point from the gm/ID tables, then the
//! reference brief's eqs. 1 to 6, the loaded VC gain and the amplifier's figures at one corner.

use crate::kit::Kit;
use crate::pelgrom::Coefficients;
use crate::sizing::{Amplifier, DeviceSize, Sizing};
use crate::sweep::{table_name, Corner};
use crate::table::{Axis, Current, Row, Span, Table, GDS};
use crate::wiring::Wiring;
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::f64::consts::PI;
use std::path::Path;

/// Device groups of one side (a or b) and the single bias devices. The mirror ratio k is P0's
/// fingers over P1's.
pub const GROUPS: [&str; 11] = ["N0", "N1", "P3", "P2", "N2", "P1", "P0", "N3", "NB", "NP", "PB"];

/// Load of every bench
pub const CLOAD: f64 = 5e-12;

/// Noise band of the input_noise row
const NOISE_BAND_HZ: (f64, f64) = (0.5, 500.0);

/// Evaluations of one root search before it is given up as unsolved; most stop within ten.
const SEARCH_STEPS: usize = 100;

/// A Newton step under this ends a root search, V.
const STEP_TOLERANCE: f64 = 1e-9;

/// A bracket under this ends a root search at its middle, V.
const BRACKET_TOLERANCE: f64 = 1e-9;

/// Bracket of the reference solve, V. The first sizings stopped at 1 nV, which leaves up to 1.2e-6
/// of a GBW and 4e-6 deg of a phase margin where those are small differences; 0.1 pV leaves the
/// comparison with the Newton solve to the Newton solve's own error.
const REFERENCE_BRACKET: f64 = 1e-13;

/// Tables of every model that the sizing uses, at one corner.
pub struct CornerTables {
    pub corner: Corner,
    tables: BTreeMap<String, Table>,
}

impl CornerTables {
    pub fn load(dir: &Path, corner: &Corner, models: &[&str]) -> Result<CornerTables> {
        let mut tables = BTreeMap::new();
        for model in models {
            if tables.contains_key(*model) {
                continue;
            }
            let path = dir.join(table_name(model, &corner.name));
            let table = Table::load(&path).with_context(|| format!("run make tables first ({})", path.display()))?;
            tables.insert(model.to_string(), table);
        }
        Ok(CornerTables { corner: corner.clone(), tables })
    }
}

/// A device's operating point, scaled to its drawn width.
#[derive(Debug, Clone, Copy)]
pub struct Point {
    pub vds: f64,
    pub row: Row,
}

impl Point {
    pub fn margin(&self) -> f64 {
        self.vds - self.row.vdsat
    }
}

/// A device ready to be evaluated: its table, the ratio of its width to the table's, and its
/// length located on the table once.
struct Device<'a> {
    name: &'static str,
    table: &'a Table,
    scale: f64,
    l_span: Span,
    /// VSB located at 0, where every device but N0 and N1 sits
    vsb_zero: Option<Span>,
}

impl Device<'_> {
    fn spans(&self, vgs: f64, vds: f64, vsb: f64) -> Result<[Span; 4]> {
        let locate = || -> Result<[Span; 4]> {
            let vsb_span = match self.vsb_zero {
                Some(span) if vsb == 0.0 => span,
                _ => self.table.span(Axis::Vsb, vsb)?,
            };
            Ok([self.l_span, vsb_span, self.table.span(Axis::Vds, vds)?, self.table.span(Axis::Vgs, vgs)?])
        };
        locate().with_context(|| format!("{} at vgs {vgs:.4}, vds {vds:.4}, vsb {vsb:.4} V", self.name))
    }

    fn at(&self, vgs: f64, vds: f64, vsb: f64) -> Result<Point> {
        let row = self.table.row(&self.spans(vgs, vds, vsb)?);
        let scale = self.scale;
        let scaled = Row {
            id: row.id * scale,
            gm: row.gm * scale,
            gds: row.gds * scale,
            gmb: row.gmb * scale,
            cgg: row.cgg * scale,
            cgs: row.cgs * scale,
            cgd: row.cgd * scale,
            cdb: row.cdb * scale,
            sth: row.sth * scale,
            sfl: row.sfl * scale,
            ..row
        };
        Ok(Point { vds, row: scaled })
    }

    /// The drain current and its slopes, scaled to the drawn width.
    fn current(&self, vgs: f64, vds: f64, vsb: f64) -> Result<Current> {
        let current = self.table.current(&self.spans(vgs, vds, vsb)?);
        let scale = self.scale;
        Ok(Current { id: current.id * scale, d_vsb: current.d_vsb * scale, d_vds: current.d_vds * scale, d_vgs: current.d_vgs * scale })
    }

    fn id(&self, vgs: f64, vds: f64, vsb: f64) -> Result<f64> {
        Ok(self.current(vgs, vds, vsb)?.id)
    }

    fn gds(&self, vgs: f64, vds: f64, vsb: f64) -> Result<f64> {
        Ok(self.table.value(&self.spans(vgs, vds, vsb)?, GDS) * self.scale)
    }

    /// Least VDS and greatest VSB that the table covers.
    fn vds_min(&self) -> f64 {
        self.table.axis(Axis::Vds)[0]
    }

    fn vsb_max(&self) -> f64 {
        *self.table.axis(Axis::Vsb).last().unwrap()
    }
}

/// How the nodes of the operating point are found.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Method {
    /// Newton steps on the slopes of the interpolated currents, inside the bracket that the
    /// values found so far give, from the last solution where there is one
    Newton,
    /// Regula falsi with the Illinois step between the range's ends alone, the solver of the
    /// first sizings, run to a tighter bracket; kept to hold the Newton solve to it
    Bracket,
}

/// Where a root of an increasing function on [low, high] lies.
#[derive(Debug, Clone, Copy, PartialEq)]
enum Root {
    At(f64),
    /// The function is above zero at low, so any root lies below the range
    Below,
    /// The function is below zero at high
    Above,
}

/// A node voltage, V, and its slope against the variable of the outer search.
#[derive(Debug, Clone, Copy)]
struct Node {
    value: f64,
    slope: f64,
}

/// Root of an increasing function on [low, high], which returns its value and slope (in V, or
/// a fraction for the output range's split).
/// Newton stays inside the bracket of the values found so far and gives way to the Illinois
/// step when a step would leave it or has not halved the residual. A root is taken when a
/// Newton step is under STEP_TOLERANCE or the bracket under BRACKET_TOLERANCE. A search that
/// takes more than SEARCH_STEPS evaluations is an error, never a root.
fn find(
    method: Method,
    low: f64,
    high: f64,
    start: Option<f64>,
    function: &mut dyn FnMut(f64) -> Result<(f64, f64)>,
) -> Result<Root> {
    find_within(method, low, high, start, SEARCH_STEPS, function)
}

fn find_within(
    method: Method,
    low: f64,
    high: f64,
    start: Option<f64>,
    cap: usize,
    function: &mut dyn FnMut(f64) -> Result<(f64, f64)>,
) -> Result<Root> {
    if method == Method::Bracket {
        return find_bracketed(low, high, function);
    }
    if !(low < high) {
        bail!("the range {low:.4} to {high:.4} is empty");
    }
    let mut evaluations = 0;
    let mut evaluate = |x: f64| -> Result<(f64, f64)> {
        evaluations += 1;
        if evaluations > cap {
            bail!("no root found in {cap} steps between {low:.6} and {high:.6}; unsolved");
        }
        function(x)
    };

    // a range end's value, where it already answers the search
    let low_answers = |value: f64| {
        if value > 0.0 {
            Some(Root::Below)
        } else if value == 0.0 {
            Some(Root::At(low))
        } else {
            None
        }
    };
    let high_answers = |value: f64| {
        if value < 0.0 {
            Some(Root::Above)
        } else if value == 0.0 {
            Some(Root::At(high))
        } else {
            None
        }
    };

    // the ends, each with its value once it has been needed
    let mut lower: (f64, Option<f64>) = (low, None);
    let mut upper: (f64, Option<f64>) = (high, None);
    let mut x = match start {
        Some(start) if start > low && start < high => start,
        _ => {
            let at_low = evaluate(low)?.0;
            if let Some(root) = low_answers(at_low) {
                return Ok(root);
            }
            let at_high = evaluate(high)?.0;
            if let Some(root) = high_answers(at_high) {
                return Ok(root);
            }
            lower.1 = Some(at_low);
            upper.1 = Some(at_high);
            falsi(lower, upper)
        }
    };

    // the last two steps' lengths; a Newton step must be under half the older one
    let mut steps = [high - low; 2];
    let mut residual = f64::INFINITY;
    let mut kept = 0;
    loop {
        let (value, slope) = evaluate(x)?;
        if value == 0.0 {
            return Ok(Root::At(x));
        }
        // Illinois: an end kept twice in a row has its value halved
        if value < 0.0 {
            lower = (x, Some(value));
            if kept == -1 {
                upper.1 = upper.1.map(|at| 0.5 * at);
            }
            kept = -1;
        } else {
            upper = (x, Some(value));
            if kept == 1 {
                lower.1 = lower.1.map(|at| 0.5 * at);
            }
            kept = 1;
        }
        let halved = value.abs() <= 0.5 * residual;
        residual = value.abs();

        let newton = x - value / slope;
        let step = newton - x;
        if slope > 0.0 && halved && newton > lower.0 && newton < upper.0 && step.abs() <= 0.5 * steps[0].abs() {
            if step.abs() < STEP_TOLERANCE {
                return Ok(Root::At(newton));
            }
            steps = [steps[1], step];
            x = newton;
            continue;
        }
        if upper.0 - lower.0 < BRACKET_TOLERANCE {
            return Ok(Root::At(0.5 * (lower.0 + upper.0)));
        }

        // the Illinois step needs both ends' values; an end still unknown is a range end
        if lower.1.is_none() {
            let at_low = evaluate(low)?.0;
            if let Some(root) = low_answers(at_low) {
                return Ok(root);
            }
            lower.1 = Some(at_low);
        }
        if upper.1.is_none() {
            let at_high = evaluate(high)?.0;
            if let Some(root) = high_answers(at_high) {
                return Ok(root);
            }
            upper.1 = Some(at_high);
        }
        let next = falsi(lower, upper);
        steps = [steps[1], next - x];
        x = next;
    }
}

/// The regula falsi point between two ends of opposite sign, or their middle where rounding
/// puts it on an end.
fn falsi(lower: (f64, Option<f64>), upper: (f64, Option<f64>)) -> f64 {
    let ((low, at_low), (high, at_high)) = ((lower.0, lower.1.unwrap_or(f64::NAN)), (upper.0, upper.1.unwrap_or(f64::NAN)));
    let middle = (low * at_high - high * at_low) / (at_high - at_low);
    if middle > low && middle < high {
        middle
    } else {
        0.5 * (low + high)
    }
}

/// The bracketing search of the first sizings: both ends, then regula falsi with the Illinois
/// step until the bracket is under REFERENCE_BRACKET or SEARCH_STEPS steps have been taken.
fn find_bracketed(low: f64, high: f64, function: &mut dyn FnMut(f64) -> Result<(f64, f64)>) -> Result<Root> {
    if !(low < high) {
        bail!("the range {low:.4} to {high:.4} is empty");
    }
    let (mut low, mut high) = (low, high);
    let mut at_low = function(low)?.0;
    if at_low > 0.0 {
        return Ok(Root::Below);
    }
    let mut at_high = function(high)?.0;
    if at_high < 0.0 {
        return Ok(Root::Above);
    }
    if at_low == 0.0 {
        return Ok(Root::At(low));
    }
    if at_high == 0.0 {
        return Ok(Root::At(high));
    }
    let mut side = 0;
    for _ in 0..SEARCH_STEPS {
        if high - low < REFERENCE_BRACKET {
            break;
        }
        let mut middle = (low * at_high - high * at_low) / (at_high - at_low);
        if !(middle > low && middle < high) {
            middle = 0.5 * (low + high);
        }
        let value = function(middle)?.0;
        if value == 0.0 {
            return Ok(Root::At(middle));
        }
        if value < 0.0 {
            low = middle;
            at_low = value;
            if side == -1 {
                at_high *= 0.5;
            }
            side = -1;
        } else {
            high = middle;
            at_high = value;
            if side == 1 {
                at_low *= 0.5;
            }
            side = 1;
        }
    }
    Ok(Root::At(0.5 * (low + high)))
}

/// Root of an increasing function on [low, high], None when there is none there.
fn bisect(method: Method, low: f64, high: f64, start: Option<f64>, function: &mut dyn FnMut(f64) -> Result<(f64, f64)>) -> Result<Option<f64>> {
    if !(low < high) {
        return Ok(None);
    }
    Ok(match find(method, low, high, start, function)? {
        Root::At(value) => Some(value),
        Root::Below | Root::Above => None,
    })
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Edge {
    Low,
    High,
}

/// A node voltage found by `settle`; `clamped` names the end of the range where the root would
/// lie outside it.
#[derive(Debug, Clone, Copy)]
struct Settled {
    value: f64,
    clamped: Option<Edge>,
}

/// Root of an increasing function on [low, high], or the end of the range beyond which it
/// lies. The outer search for xa uses this for its inner nodes, so that a trial xa near the
/// end of its range still gives a balance with the right sign; a final point that is clamped
/// is refused by the caller.
fn settle(method: Method, low: f64, high: f64, start: Option<f64>, function: &mut dyn FnMut(f64) -> Result<(f64, f64)>) -> Result<Settled> {
    Ok(match find(method, low, high, start, function)? {
        Root::At(value) => Settled { value, clamped: None },
        Root::Below => Settled { value: low, clamped: Some(Edge::Low) },
        Root::Above => Settled { value: high, clamped: Some(Edge::High) },
    })
}

/// Node voltages of side a (side b is the same), in V.
#[derive(Debug, Clone, Copy, Default)]
pub struct Nodes {
    pub nbias: f64,
    pub pbias: f64,
    pub t: f64,
    pub xa: f64,
    pub da: f64,
    pub ob: f64,
    pub out: f64,
}

/// Operating point of the whole amplifier at one corner.
#[derive(Debug, Clone)]
pub struct OperatingPoint {
    pub nodes: Nodes,
    /// Devices of side a and the bias devices; P0a is the mirror output on out, P0b the one on ob.
    pub devices: BTreeMap<&'static str, Point>,
}

/// The VC with the N0 pair removed, for eq. 1 as printed.
#[derive(Debug, Clone)]
pub struct VcOnly {
    pub op: OperatingPoint,
    pub eq1_avc: f64,
}

/// Every figure of the model at one corner.
#[derive(Debug, Clone)]
pub struct Figures {
    pub corner: String,
    pub op: OperatingPoint,
    pub eq1_avc: f64,
    /// The VC with the N0 pair removed, for eq. 1 as printed; left out in the optimiser's cases
    pub vc_only: Option<VcOnly>,
    pub eq2_avc: f64,
    /// Eq. 3 divided by 2 pi: the pole at xa and xb in Hz
    pub eq3_pole_hz: f64,
    /// Eq. 4: thermal noise of the VC referred to its input, V²/Hz
    pub eq4_vn2: f64,
    pub loaded_avc: f64,
    /// Eq. 6 with the loaded VC gain
    pub eq6_gain: f64,
    pub gain_db: f64,
    pub gbw_mhz: f64,
    pub pole_da_hz: f64,
    pub pole_ob_hz: f64,
    pub pm_deg: f64,
    pub idd_ua: f64,
    pub out_range_vdd: f64,
    pub vos_mv: f64,
    pub vn_uvrms: f64,
    /// Frequency where the input-referred flicker density equals the thermal one
    pub flicker_corner_hz: f64,
    pub fom: f64,
    /// Stack below vcm (N1 and N2) and above it (P3 and P2): what is left of the headroom, V
    pub lower_half_v: f64,
    pub upper_half_v: f64,
}

/// A case of the optimiser: the inputs moved off vcm, and the currents of N2 and P2 moved by
/// a mirror error (fractions, +0.05 is 5 % high).
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Case {
    pub dvcm: f64,
    pub n2_error: f64,
    pub p2_error: f64,
}

/// What `evaluate` works out beyond the binding rows' core.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Detail {
    pub vc_only: bool,
    pub output_range: bool,
    pub flicker_corner: bool,
}

impl Detail {
    pub const FULL: Detail = Detail { vc_only: true, output_range: true, flicker_corner: true };
}

#[derive(Debug, Clone)]
pub struct Model {
    amplifier: Amplifier,
    groups: BTreeMap<&'static str, DeviceSize>,
    case: Case,
    method: Method,
    wiring: Wiring,
}

impl Model {
    pub fn new(kit: &Kit, sizing: &Sizing) -> Result<Model> {
        let Some(amplifier) = sizing.amplifier.clone() else {
            bail!("sizing has no [amplifier] (vcm, ibias_ua)");
        };
        let mut groups = BTreeMap::new();
        for name in GROUPS {
            groups.insert(name, sizing.group(name)?.clone());
        }
        for (name, size) in &sizing.device {
            if !GROUPS.contains(&name.as_str()) {
                bail!("sizing has [device.{name}], which the amplifier does not have; its groups are {}", GROUPS.join(", "));
            }
            let model = kit.model(&size.model).expect("sizing::load checks every model");
            let expected = if name.starts_with('N') { crate::kit::Polarity::N } else { crate::kit::Polarity::P };
            if model.polarity != expected {
                bail!("{name}: {} has the wrong polarity for this group", size.model);
            }
        }
        Ok(Model { amplifier, groups, case: Case::default(), method: Method::Newton, wiring: Wiring::default() })
    }

    /// Mirror ratio of P0 to P1.
    pub fn k(&self) -> f64 {
        f64::from(self.groups["P0"].fingers) / f64::from(self.groups["P1"].fingers)
    }

    /// The same sizing in one of the optimiser's cases.
    pub fn with_case(&self, case: Case) -> Model {
        Model { case, ..self.clone() }
    }

    /// The same sizing with its wiring at the nodes.
    pub fn with_wiring(&self, wiring: Wiring) -> Model {
        Model { wiring, ..self.clone() }
    }

    /// The same sizing solved by another method.
    pub fn with_method(&self, method: Method) -> Model {
        Model { method, ..self.clone() }
    }

    pub fn group(&self, name: &str) -> &DeviceSize {
        &self.groups[name]
    }

    pub fn models(&self) -> Vec<&str> {
        self.groups.values().map(|size| size.model.as_str()).collect()
    }

    fn device<'t>(&self, tables: &'t CornerTables, name: &'static str) -> Result<Device<'t>> {
        let size = &self.groups[name];
        let table = tables
            .tables
            .get(&size.model)
            .with_context(|| format!("no table of {} at corner {}", size.model, tables.corner.name))?;
        let header = &table.header;
        let error = match name {
            "N2" => self.case.n2_error,
            "P2" => self.case.p2_error,
            _ => 0.0,
        };
        let scale = size.w_um * f64::from(size.fingers) / (header.w_um * f64::from(header.fingers)) * (1.0 + error);
        let l_span = table.span(Axis::L, size.l_um).with_context(|| format!("{name} at l_um {}", size.l_um))?;
        let vsb_zero = table.span(Axis::Vsb, 0.0).ok();
        Ok(Device { name, table, scale, l_span, vsb_zero })
    }

    /// The VC alone: the amplifier with the N0 pair removed.
    pub fn vc_only(&self, tables: &CornerTables) -> Result<VcOnly> {
        let op = self.solve(tables, false, None)?;
        let d = |name: &str| op.devices[name].row;
        let (n1, p3, n2) = (d("N1"), d("P3"), d("N2"));
        Ok(VcOnly { eq1_avc: eq1(&n1, &p3, &n2), op })
    }

    fn solve(&self, tables: &CornerTables, with_input_pair: bool, start: Option<&Nodes>) -> Result<OperatingPoint> {
        let method = self.method;
        let vdd = tables.corner.vdd;
        let vcm = self.amplifier.vcm + self.case.dvcm;
        let ibias = self.amplifier.ibias_ua * 1e-6;
        let corner = &tables.corner.name;
        let [n0, n1, p3, p2, n2, p1, p0, n3, nb, np, pb] =
            ["N0", "N1", "P3", "P2", "N2", "P1", "P0", "N3", "NB", "NP", "PB"].map(|name| self.device(tables, name));
        let (n0, n1, p3, p2, n2, p1, p0, n3, nb, np, pb) = (n0?, n1?, p3?, p2?, n2?, p1?, p0?, n3?, nb?, np?, pb?);
        // a hair inside the least VDS, so that a difference of node voltages does not round under it
        let edge = n0.vds_min().max(p3.vds_min()) + 1e-6;

        // bias branch
        let nbias = bisect(method, edge, vdd, start.map(|nodes| nodes.nbias), &mut |v| {
            let nb = nb.current(v, v, 0.0)?;
            Ok((nb.id - ibias, nb.d_vgs + nb.d_vds))
        })?
        .with_context(|| format!("corner {corner}: NB cannot carry ibias {} uA inside 0 to {vdd} V", self.amplifier.ibias_ua))?;
        let pbias = bisect(method, edge, vdd - edge, start.map(|nodes| nodes.pbias), &mut |v| {
            let (np, pb) = (np.current(nbias, v, 0.0)?, pb.current(vdd - v, vdd - v, 0.0)?);
            Ok((np.id - pb.id, np.d_vds + pb.d_vgs + pb.d_vds))
        })?
        .with_context(|| format!("corner {corner}: no pbias where NP and PB carry the same current"))?;
        let vsg_p2 = vdd - pbias;

        // Each inner node starts from its last solution, moved along its slope in xa.
        let guess = |last: Option<(f64, Node)>, xa: f64| last.map(|(at, node)| node.value + node.slope * (xa - at));
        let clamped_slope = |settled: &Settled, low_follows_xa: bool| match settled.clamped {
            Some(Edge::Low) if low_follows_xa => 1.0,
            _ => 0.0,
        };

        // tail node t for a given xa: P2 sources what the two P3 carry
        let mut last_tail = start.map(|nodes| (nodes.xa, Node { value: nodes.t, slope: 0.0 }));
        let mut tail = |xa: f64| -> Result<(Settled, f64)> {
            let low = vcm.max(xa + edge);
            let (mut along_xa, mut along_t) = (0.0, 1.0);
            let settled = settle(method, low, vdd - edge, guess(last_tail, xa), &mut |t| {
                let (p3, p2) = (p3.current(t - vcm, t - xa, 0.0)?, p2.current(vsg_p2, vdd - t, 0.0)?);
                along_xa = -2.0 * p3.d_vds;
                along_t = 2.0 * (p3.d_vgs + p3.d_vds) + p2.d_vds;
                Ok((2.0 * p3.id - p2.id, along_t))
            })
            .with_context(|| format!("corner {corner}: tail voltage with xa at {xa:.3} V"))?;
            let slope = if settled.clamped.is_some() { clamped_slope(&settled, xa + edge > vcm) } else { -along_xa / along_t };
            if settled.clamped.is_none() {
                last_tail = Some((xa, Node { value: settled.value, slope }));
            }
            Ok((settled, slope))
        };
        // diode node da for a given xa: P1 carries the N0 current
        let mut last_diode = start.map(|nodes| (nodes.xa, Node { value: nodes.da, slope: 0.0 }));
        let mut diode = |xa: f64| -> Result<(Settled, f64)> {
            let (mut along_xa, mut along_da) = (0.0, 1.0);
            let settled = settle(method, xa + edge, vdd - edge, guess(last_diode, xa), &mut |da| {
                let (n0, p1) = (n0.current(vcm - xa, da - xa, xa)?, p1.current(vdd - da, vdd - da, 0.0)?);
                along_xa = -n0.d_vgs - n0.d_vds + n0.d_vsb;
                along_da = n0.d_vds + p1.d_vgs + p1.d_vds;
                Ok((n0.id - p1.id, along_da))
            })
            .with_context(|| format!("corner {corner}: diode voltage with xa at {xa:.3} V"))?;
            let slope = if settled.clamped.is_some() { clamped_slope(&settled, true) } else { -along_xa / along_da };
            if settled.clamped.is_none() {
                last_diode = Some((xa, Node { value: settled.value, slope }));
            }
            Ok((settled, slope))
        };

        // xa: N2 sinks what P3, N1 and N0 bring in
        let xa_high = vcm.min(n0.vsb_max()).min(n1.vsb_max()).min(vdd - 3.0 * edge);
        let xa = bisect(method, n2.vds_min() + 1e-6, xa_high, start.map(|nodes| nodes.xa), &mut |xa| {
            let (t, t_slope) = tail(xa)?;
            let t = t.value;
            let (p3, n1, n2) = (p3.current(t - vcm, t - xa, 0.0)?, n1.current(vcm - xa, vdd - xa, xa)?, n2.current(nbias, xa, 0.0)?);
            let mut inflow = p3.id + n1.id;
            let mut inflow_slope = p3.d_vgs * t_slope + p3.d_vds * (t_slope - 1.0) - n1.d_vgs - n1.d_vds + n1.d_vsb;
            if with_input_pair {
                let (da, da_slope) = diode(xa)?;
                let n0 = n0.current(vcm - xa, da.value - xa, xa)?;
                inflow += n0.id;
                inflow_slope += -n0.d_vgs + n0.d_vds * (da_slope - 1.0) + n0.d_vsb;
            }
            Ok((n2.id - inflow, n2.d_vds - inflow_slope))
        })?
        .with_context(|| {
            format!(
                "corner {corner}: no operating point with xa inside {} to {xa_high:.3} V; N2 cannot sink what P3, N1 and N0 bring in",
                n2.vds_min()
            )
        })?;
        let t = tail(xa)?.0;
        if let Some(edge) = t.clamped {
            bail!(
                "corner {corner}: no operating point; P2 and P3 meet only with {} at the table's least VDS (t = {:.3} V, xa = {xa:.3} V)",
                if edge == Edge::Low { "P3" } else { "P2" },
                t.value
            );
        }
        let t = t.value;
        let mut devices = BTreeMap::new();
        devices.insert("NB", nb.at(nbias, nbias, 0.0)?);
        devices.insert("NP", np.at(nbias, pbias, 0.0)?);
        devices.insert("PB", pb.at(vsg_p2, vsg_p2, 0.0)?);
        devices.insert("P2", p2.at(vsg_p2, vdd - t, 0.0)?);
        devices.insert("P3", p3.at(t - vcm, t - xa, 0.0)?);
        devices.insert("N1", n1.at(vcm - xa, vdd - xa, xa)?);
        devices.insert("N2", n2.at(nbias, xa, 0.0)?);
        if !with_input_pair {
            let nodes = Nodes { nbias, pbias, t, xa, ..Nodes::default() };
            return Ok(OperatingPoint { nodes, devices });
        }
        let da = diode(xa)?.0;
        if let Some(edge) = da.clamped {
            bail!(
                "corner {corner}: no operating point; P1 and N0 meet only with {} at the table's least VDS (da = {:.3} V, xa = {xa:.3} V)",
                if edge == Edge::Low { "N0" } else { "P1" },
                da.value
            );
        }
        let da = da.value;

        // mirror node ob and the output at vcm
        let vsg_p0 = vdd - da;
        let ob = bisect(method, edge, vdd - edge, start.map(|nodes| nodes.ob), &mut |ob| {
            let (n3, p0) = (n3.current(ob, ob, 0.0)?, p0.current(vsg_p0, vdd - ob, 0.0)?);
            Ok((n3.id - p0.id, n3.d_vgs + n3.d_vds + p0.d_vds))
        })?
        .with_context(|| format!("corner {corner}: no mirror voltage ob where N3b carries the P0b current"))?;
        let out = vcm;
        devices.insert("N0", n0.at(vcm - xa, da - xa, xa)?);
        devices.insert("P1", p1.at(vsg_p0, vsg_p0, 0.0)?);
        devices.insert("P0a", p0.at(vsg_p0, vdd - out, 0.0)?);
        devices.insert("P0b", p0.at(vsg_p0, vdd - ob, 0.0)?);
        devices.insert("N3b", n3.at(ob, ob, 0.0)?);
        devices.insert("N3a", n3.at(ob, out, 0.0)?);
        Ok(OperatingPoint { nodes: Nodes { nbias, pbias, t, xa, da, ob, out }, devices })
    }

    /// Every figure at one corner. The Pelgrom coefficients are the typical corner's.
    pub fn figures(&self, tables: &CornerTables, pelgrom: &[Coefficients]) -> Result<Figures> {
        self.evaluate(tables, pelgrom, Detail::FULL)
    }

    /// Figures with only the detail asked for; an output range or flicker corner that is not
    /// worked out is NaN.
    pub fn evaluate(&self, tables: &CornerTables, pelgrom: &[Coefficients], detail: Detail) -> Result<Figures> {
        self.evaluate_from(tables, pelgrom, detail, None)
    }

    /// As `evaluate`, with the solve started from the nodes of another case of the same sizing
    /// and corner.
    pub fn evaluate_from(&self, tables: &CornerTables, pelgrom: &[Coefficients], detail: Detail, start: Option<&Nodes>) -> Result<Figures> {
        let op = self.solve(tables, true, start)?;
        let vdd = tables.corner.vdd;
        let k = self.k();
        let d = |name: &str| op.devices[name].row;
        let (n0, n1, p3, p2, n2, p1, p0a, p0b, n3a, n3b) =
            (d("N0"), d("N1"), d("P3"), d("P2"), d("N2"), d("P1"), d("P0a"), d("P0b"), d("N3a"), d("N3b"));

        // VC gain, as printed and loaded
        let eq1_avc = eq1(&n1, &p3, &n2);
        let eq2_avc = eq2(&n1, &p3);
        let g_xa = conductance_at_xa(&n0, &n1, &p3, &n2);
        let loaded_avc = loaded(&n0, &n1, &p3, &n2);
        // each side's wiring; the model has one node a pair, so it takes their mean, and the
        // coupling between the sides once more, since they move against each other
        let wiring = &self.wiring;
        let c_xa = p3.cdb + p3.cgd + n1.cgs + n2.cgd + n2.cdb + (wiring.xa + wiring.xb) / 2.0 + wiring.xa_xb;
        let eq3_pole_hz = (n1.gm + p3.gm) / (2.0 * PI * c_xa);
        // The node equation of xa, with N0's gate-source capacitance, which eq. 3 leaves out:
        // the pole is G_xa over all the capacitance at xa, and the zero sits where the boost
        // and the feed-forward through the gate capacitances to the inputs cancel.
        let c_total = c_xa + n0.cgs;
        let c_forward = n0.cgs - n1.cgs + p3.cgd;
        let pole_xa_hz = g_xa / (2.0 * PI * c_total);
        let zero_xa_hz = (1.0 + loaded_avc) * g_xa / (2.0 * PI * (c_total - c_forward));
        let eq4_vn2 = (n1.sth + p3.sth + n2.sth) / (p3.gm * p3.gm);

        // gain and bandwidth
        let gm_half = n0.gm * (1.0 + loaded_avc);
        let g_out = p0a.gds + n3a.gds;
        let eq6_gain = k * gm_half / g_out;
        let gain_db = 20.0 * eq6_gain.abs().log10();
        let c_out = p0a.cdb + p0a.cgd + n3a.cdb + n3a.cgd + wiring.out;
        let gbw_hz = k * gm_half / (2.0 * PI * (CLOAD + c_out));
        // a diode's own gate-drain capacitance joins one node to itself
        let c_da = p1.cgg - p1.cgd + p0a.cgg + p1.cdb + n0.cdb + n0.cgd + (wiring.da + wiring.db) / 2.0 + wiring.da_db;
        let c_ob = n3b.cgg - n3b.cgd + n3a.cgg + n3b.cdb + p0b.cdb + p0b.cgd + wiring.ob;
        let pole_da_hz = p1.gm / (2.0 * PI * c_da);
        let pole_ob_hz = n3b.gm / (2.0 * PI * c_ob);
        let pm_deg = phase_margin(gbw_hz, pole_da_hz, pole_ob_hz, pole_xa_hz, zero_xa_hz);

        // supply current: reference, PB, P2, N1, P1 and P0 from vdd
        let idd = self.amplifier.ibias_ua * 1e-6 + d("PB").id + p2.id + 2.0 * n1.id + 2.0 * p1.id + p0a.id + p0b.id;
        let idd_ua = idd * 1e6;
        let gbw_mhz = gbw_hz * 1e-6;
        let fom = gbw_mhz * CLOAD * 1e12 / (vdd * idd * 1e3);

        let out_range_vdd = if detail.output_range { self.output_range(tables, &op)? } else { f64::NAN };
        let vos_mv = self.offset_sigma(&op, pelgrom, g_xa, gm_half)? * 1e3;

        // noise, differential, referred to the input
        let to_input = (k * gm_half).powi(2);
        let vc_share = (loaded_avc / (1.0 + loaded_avc)).powi(2);
        let referred = |power: &dyn Fn(&Row) -> f64| -> f64 {
            let branch = 2.0 * k * k * (power(&n0) + power(&p1)) + 2.0 * power(&p0a) + 2.0 * power(&n3a);
            let vc = 2.0 * vc_share * (power(&n1) + power(&p3) + power(&n2)) / (p3.gm * p3.gm);
            branch / to_input + vc
        };
        let vn_uvrms = referred(&band_power).sqrt() * 1e6;

        // where the input-referred flicker density meets the thermal one
        let flicker_corner_hz = if detail.flicker_corner {
            let thermal = referred(&|row: &Row| row.sth);
            let flicker = |frequency: f64| referred(&|row: &Row| row.sfl / frequency.powf(row.fexp));
            let (mut low, mut high) = (1e-3f64, 1e9f64);
            for _ in 0..200 {
                let middle = (low * high).sqrt();
                if middle <= low || middle >= high {
                    break;
                }
                if flicker(middle) > thermal {
                    low = middle;
                } else {
                    high = middle;
                }
            }
            (low * high).sqrt()
        } else {
            f64::NAN
        };

        let lower_half_v = op.nodes.xa - n2.vdsat;
        let upper_half_v = vdd - op.nodes.t - p2.vdsat;

        let vc_only = if detail.vc_only { Some(self.vc_only(tables)?) } else { None };

        Ok(Figures {
            corner: tables.corner.name.clone(),
            op,
            eq1_avc,
            vc_only,
            eq2_avc,
            eq3_pole_hz,
            eq4_vn2,
            loaded_avc,
            eq6_gain,
            gain_db,
            gbw_mhz,
            pole_da_hz,
            pole_ob_hz,
            pm_deg,
            idd_ua,
            out_range_vdd,
            vos_mv,
            vn_uvrms,
            flicker_corner_hz,
            fom,
            lower_half_v,
            upper_half_v,
        })
    }

    /// Width of the output swing, as a fraction of vdd, over which the gain stays within 3 dB
    /// of its greatest value. As the range bench does, the output is held at each point of a
    /// sweep by the split of the input pair's current that balances P0a against N3a there, and
    /// the gain k Gm / (gds_P0a + gds_N3a) is taken at those biases. Holding the gates at the
    /// operating point instead read up to 0.09 VDD high and missed how the range moves with the
    /// mirrors' size.
    fn output_range(&self, tables: &CornerTables, op: &OperatingPoint) -> Result<f64> {
        let method = self.method;
        let vdd = tables.corner.vdd;
        let p0 = self.device(tables, "P0")?;
        let p1 = self.device(tables, "P1")?;
        let n3 = self.device(tables, "N3")?;
        let current = op.devices["N0"].row.id;
        let edge = p0.vds_min().max(n3.vds_min()) + 1e-6;

        // P1's diode curve once, inverted by interpolation in the logarithm of the current
        let points = 160;
        let mut curve = Vec::with_capacity(points + 1);
        for index in 0..=points {
            let vsg = edge + (vdd - 2.0 * edge) * index as f64 / points as f64;
            curve.push((vsg, p1.id(vsg, vsg, 0.0)?.ln()));
        }
        // the first point at or above a current is the first where the running greatest reaches it
        let mut reached = Vec::with_capacity(curve.len());
        for &(_, log_id) in &curve {
            reached.push(reached.last().map_or(log_id, |&held: &f64| held.max(log_id)));
        }
        // VSG and its slope in the current
        let diode = |id: f64| -> Option<(f64, f64)> {
            let target = id.ln();
            let above = reached.partition_point(|log_id| *log_id < target);
            if above == 0 || above == curve.len() {
                return None;
            }
            let ((v0, i0), (v1, i1)) = (curve[above - 1], curve[above]);
            let per_log = (v1 - v0) / (i1 - i0);
            Some((v0 + per_log * (target - i0), per_log / id))
        };

        // ob for each split of the pair's current on a grid, since it does not depend on the
        // output. A split is a fraction of the current, so that the root searches' tolerances,
        // which are set for volts, keep their meaning.
        let limit = 0.9;
        let splits = 40;
        let mut mirror: Vec<(f64, f64)> = Vec::with_capacity(splits + 1);
        let (mut earlier_ob, mut last_ob) = (None, None);
        for index in 0..=splits {
            let split = -limit + 2.0 * limit * index as f64 / splits as f64;
            let Some((vsg_b, _)) = diode(current * (1.0 - split)) else { continue };
            let guess = match (earlier_ob, last_ob) {
                (Some(earlier), Some(last)) => Some(2.0 * last - earlier),
                _ => last_ob,
            };
            let ob = settle(method, edge, vdd - edge, guess, &mut |ob| {
                let (n3, p0) = (n3.current(ob, ob, 0.0)?, p0.current(vsg_b, vdd - ob, 0.0)?);
                Ok((n3.id - p0.id, n3.d_vgs + n3.d_vds + p0.d_vds))
            })?;
            if ob.clamped.is_none() {
                mirror.push((split, ob.value));
                earlier_ob = last_ob;
                last_ob = Some(ob.value);
            }
        }
        if mirror.len() < 2 {
            bail!("corner {}: no mirror voltage ob over the pair's current split", tables.corner.name);
        }
        // ob and its slope in the split
        let ob_at = |split: f64| -> (f64, f64) {
            let above = mirror.partition_point(|(grid, _)| *grid < split).min(mirror.len() - 1).max(1);
            let ((s0, o0), (s1, o1)) = (mirror[above - 1], mirror[above]);
            let slope = (o1 - o0) / (s1 - s0);
            (o0 + (o1 - o0) * (split - s0) / (s1 - s0), slope)
        };
        let (low_split, high_split) = (mirror[0].0, mirror[mirror.len() - 1].0);

        let steps = 60;
        let mut gains = Vec::with_capacity(steps + 1);
        let (mut earlier_split, mut last_split) = (None, None);
        for step in 0..=steps {
            let out = edge + (vdd - 2.0 * edge) * step as f64 / steps as f64;
            let mut balance = |split: f64| -> Result<(f64, f64)> {
                let (vsg_a, vsg_slope) = diode(current * (1.0 + split)).unwrap_or((vdd - edge, 0.0));
                let (ob, ob_slope) = ob_at(split);
                let (p0, n3) = (p0.current(vsg_a, vdd - out, 0.0)?, n3.current(ob, out, 0.0)?);
                Ok((p0.id - n3.id, p0.d_vgs * vsg_slope * current - n3.d_vgs * ob_slope))
            };
            let guess = match (earlier_split, last_split) {
                (Some(earlier), Some(last)) => Some(2.0 * last - earlier),
                _ => last_split,
            };
            let split = settle(method, low_split, high_split, guess, &mut balance)?;
            let vsg_a = diode(current * (1.0 + split.value));
            let (Some((vsg_a, _)), None) = (vsg_a, split.clamped) else {
                // no split holds the output here
                gains.push((out, 0.0));
                continue;
            };
            earlier_split = last_split;
            last_split = Some(split.value);
            let g_out = p0.gds(vsg_a, vdd - out, 0.0)? + n3.gds(ob_at(split.value).0, out, 0.0)?;
            gains.push((out, 1.0 / g_out));
        }
        Ok(within_3db(&gains) / vdd)
    }

    /// Input offset sigma in V from every device's threshold and current-factor spread, each
    /// carried to the output current and referred back through k times the half-circuit gm.
    fn offset_sigma(&self, op: &OperatingPoint, pelgrom: &[Coefficients], g_xa: f64, gm_half: f64) -> Result<f64> {
        let k = self.k();
        let n0 = op.devices["N0"].row;
        let mut variance = 0.0;
        let mut add = |group: &str, point: &str, sensitivity_v: f64, sensitivity_i: f64| -> Result<()> {
            let size = &self.groups[group];
            let (sigma_vt, sigma_beta) = crate::pelgrom::single_sigmas(pelgrom, size)?;
            let row = op.devices[point].row;
            let current = sensitivity_v * row.gm * sigma_vt;
            let factor = sensitivity_i * row.id * sigma_beta;
            // both sides of the amplifier
            variance += 2.0 * (current * current + factor * factor);
            Ok(())
        };
        let n0_own = k * (1.0 - (n0.gm + n0.gmb) / g_xa);
        let vc = k * (n0.gm + n0.gmb) / g_xa;
        add("N0", "N0", n0_own, n0_own)?;
        for group in ["N1", "P3", "N2"] {
            add(group, group, vc, vc)?;
        }
        add("P1", "P0a", 1.0, 1.0)?;
        add("P0", "P0a", 1.0, 1.0)?;
        add("N3", "N3a", 1.0, 1.0)?;
        Ok(variance.sqrt() / (k * gm_half))
    }
}

/// Phase margin in degrees at f = GBW: the pole at da, the mirror pole at ob with its zero at
/// twice its frequency, and the pole and zero of the VC node xa.
pub fn phase_margin(gbw_hz: f64, pole_da_hz: f64, pole_ob_hz: f64, pole_xa_hz: f64, zero_xa_hz: f64) -> f64 {
    let phase = |frequency: f64| (gbw_hz / frequency).atan().to_degrees();
    90.0 - phase(pole_da_hz) - phase(pole_ob_hz) + phase(2.0 * pole_ob_hz) - phase(pole_xa_hz) + phase(zero_xa_hz)
}

/// Noise power of one density sth + sfl / f^fexp over the noise band, in its unit times Hz.
pub fn band_power(row: &Row) -> f64 {
    let (low, high) = NOISE_BAND_HZ;
    let flicker = if (row.fexp - 1.0).abs() < 1e-9 {
        (high / low).ln()
    } else {
        (high.powf(1.0 - row.fexp) - low.powf(1.0 - row.fexp)) / (1.0 - row.fexp)
    };
    row.sth * (high - low) + row.sfl * flicker
}

/// Width in V of the stretch of (out, gain) points around the greatest gain over which the
/// gain stays at or above the greatest over sqrt(2).
pub fn within_3db(gains: &[(f64, f64)]) -> f64 {
    if gains.is_empty() {
        return 0.0;
    }
    let peak = (0..gains.len()).fold(0, |best, index| if gains[index].1 > gains[best].1 { index } else { best });
    let floor = gains[peak].1 / 2f64.sqrt();
    let mut low = peak;
    while low > 0 && gains[low - 1].1 >= floor {
        low -= 1;
    }
    let mut high = peak;
    while high + 1 < gains.len() && gains[high + 1].1 >= floor {
        high += 1;
    }
    gains[high].0 - gains[low].0
}

/// Eq. 1 as printed: the VC gain without N0 and without body effect.
pub fn eq1(n1: &Row, p3: &Row, n2: &Row) -> f64 {
    (n1.gm + p3.gm) / (n1.gm + n1.gds + n2.gds + p3.gds)
}

/// Eq. 2 as printed.
pub fn eq2(n1: &Row, p3: &Row) -> f64 {
    1.0 + p3.gm / n1.gm
}

/// Everything that loads xa: the sources of N1 and N0 move against a bulk on vss, so their
/// gmb adds to their gm here and nowhere else.
fn conductance_at_xa(n0: &Row, n1: &Row, p3: &Row, n2: &Row) -> f64 {
    n1.gm + n1.gmb + n0.gm + n0.gmb + n0.gds + n1.gds + n2.gds + p3.gds
}

/// The VC gain with the N0 source current in the node equation of xa, as a magnitude (xa
/// moves against inp).
pub fn loaded(n0: &Row, n1: &Row, p3: &Row, n2: &Row) -> f64 {
    (n1.gm + p3.gm - n0.gm) / conductance_at_xa(n0, n1, p3, n2)
}

/// Saturation margin of every device, VDS less Vdsat, in V.
pub fn margins(op: &OperatingPoint) -> Vec<(&'static str, f64)> {
    op.devices.iter().map(|(name, point)| (*name, point.margin())).collect()
}

/// The device and corner with the least saturation margin. Equal margins go to the device
/// and then the corner whose name sorts first, so the order of the corners does not matter.
pub fn least_margin<'a>(points: &[(&'a str, &OperatingPoint)]) -> Option<(&'static str, &'a str, f64)> {
    let mut least: Option<(&'static str, &'a str, f64)> = None;
    for &(corner, op) in points {
        for (name, margin) in margins(op) {
            let better = match least {
                None => true,
                Some((held_name, held_corner, held)) => {
                    margin < held || (margin == held && (name, corner) < (held_name, held_corner))
                }
            };
            if better {
                least = Some((name, corner, margin));
            }
        }
    }
    least
}

/// The corners asked for, in the limits file's order; an unknown name is an error that
/// lists the known ones.
pub fn select_corners(corners: Vec<Corner>, only: &[String], limits: &Path) -> Result<Vec<Corner>> {
    for name in only {
        if !corners.iter().any(|corner| &corner.name == name) {
            let known: Vec<&str> = corners.iter().map(|corner| corner.name.as_str()).collect();
            bail!("unknown corner '{name}'; {} has {}", limits.display(), known.join(", "));
        }
    }
    Ok(corners.into_iter().filter(|corner| only.is_empty() || only.contains(&corner.name)).collect())
}

impl Figures {
    /// The value of a specification figure (the part after the bench name), if modelled.
    pub fn figure(&self, name: &str) -> Option<f64> {
        let value = match name {
            "gain_db" => self.gain_db,
            "gbw_mhz" => self.gbw_mhz,
            "pm_deg" => self.pm_deg,
            "idd_ua" => self.idd_ua,
            "vos_mv" => self.vos_mv,
            "out_range_vdd" => self.out_range_vdd,
            "fom" => self.fom,
            "vn_uvrms" => self.vn_uvrms,
            _ => return None,
        };
        Some(value)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::Bias;
    use crate::{kit, sizing, sweep};
    use std::path::PathBuf;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn scaled(row: Row, factor: f64) -> Row {
        Row {
            id: row.id * factor,
            gm: row.gm * factor,
            gds: row.gds * factor,
            gmb: row.gmb * factor,
            cgg: row.cgg * factor,
            cgs: row.cgs * factor,
            cgd: row.cgd * factor,
            cdb: row.cdb * factor,
            sth: row.sth * factor,
            sfl: row.sfl * factor,
            ..row
        }
    }

    fn tt_table(kit: &str, device: &str) -> Table {
        let path = root().join("build/tables").join(kit).join(sweep::table_name(device, "tt"));
        Table::load(&path).unwrap_or_else(|error| panic!("{error:#}; run make tables first"))
    }

    /// N0, N1 (twice N0) and N2 from the tt tables at biases of the amplifier, and a P3 row at
    /// one bias, to be scaled to the gm that a case needs.
    fn sign_rows(kit: &str) -> (Row, Row, Row, Row) {
        let (nmos, pmos, vcm, vdd) = match kit {
            "sg13g2" => ("sg13_lv_nmos", "sg13_lv_pmos", 0.55, 1.2),
            _ => ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", 1.05, 1.8),
        };
        let (n_table, p_table) = (tt_table(kit, nmos), tt_table(kit, pmos));
        let xa = 0.25;
        let n0 = n_table.at(Bias { l_um: 0.5, vsb: xa, vds: 0.4, vgs: vcm - xa }).unwrap();
        let n1 = n_table.at(Bias { l_um: 0.5, vsb: xa, vds: vdd - xa, vgs: vcm - xa }).unwrap();
        let n1 = scaled(n1, 2.0 * n0.gm / n1.gm);
        let n2 = n_table.at(Bias { l_um: 1.0, vsb: 0.0, vds: xa, vgs: 0.4 }).unwrap();
        let p3 = p_table.at(Bias { l_um: 0.5, vsb: 0.0, vds: 0.5, vgs: 0.5 }).unwrap();
        (n0, n1, p3, n2)
    }

    #[test]
    fn sign_test_on_the_loaded_form() {
        for kit in ["sg13g2", "sky130"] {
            let (n0, n1, p3, n2) = sign_rows(kit);
            assert!((n1.gm / n0.gm - 2.0).abs() < 1e-9);
            let above = scaled(p3, 1.5 * n1.gm / p3.gm);
            let below = scaled(p3, n1.gm / 1.5 / p3.gm);
            let gain_above = loaded(&n0, &n1, &above, &n2);
            let gain_below = loaded(&n0, &n1, &below, &n2);
            println!("{kit}: loaded VC gain {gain_above:.3} at gm_P3 = 1.5 gm_N1, {gain_below:.3} at gm_N1 / 1.5");
            assert!(gain_above > 1.0, "{kit}: {gain_above}");
            assert!(gain_below < 1.0, "{kit}: {gain_below}");
        }
    }

    /// Eq. 2 as printed is 1 + gm_P3 / gm_N1, above 1 whatever the sizes, so its mirror case
    /// fails. The case stays in as the listed miss temvc:miss:eq2_sign_test, and this test
    /// fails once the miss is gone from the list or eq. 2 passes.
    #[test]
    fn sign_test_on_eq2_as_printed() {
        let pending = std::fs::read_to_string(root().join("signoff/pending")).unwrap();
        let listed = pending.lines().any(|line| line.starts_with("temvc:miss:eq2_sign_test "));
        for kit in ["sg13g2", "sky130"] {
            let (_, n1, p3, _) = sign_rows(kit);
            let above = scaled(p3, 1.5 * n1.gm / p3.gm);
            let below = scaled(p3, n1.gm / 1.5 / p3.gm);
            assert!(eq2(&n1, &above) > 1.0);
            let mirror = eq2(&n1, &below);
            println!("{kit}: eq. 2 gives {mirror:.3} at gm_P3 = gm_N1 / 1.5");
            assert!(mirror > 1.0 && listed, "{kit}: eq. 2 gives {mirror} in the mirror case; listed as a miss: {listed}");
        }
    }

    /// An increasing step around 0.7 V, flat to 1e-26 of its height a few tenths away.
    fn step(x: f64) -> Result<(f64, f64)> {
        let width = 0.01;
        let value = ((x - 0.7) / width).tanh();
        Ok((value, (1.0 - value * value) / width))
    }

    #[test]
    fn newton_from_a_flat_start_falls_back_and_converges() {
        for start in [0.05, 0.2, 1.1, 1.15] {
            // a Newton step from here lands far outside the range
            let (value, slope) = step(start).unwrap();
            assert!((start - value / slope).abs() > 10.0, "{start}");
            let root = bisect(Method::Newton, 0.0, 1.2, Some(start), &mut step).unwrap().unwrap();
            assert!((root - 0.7).abs() < 1e-9, "start {start}: {root}");
        }
        let cold = bisect(Method::Newton, 0.0, 1.2, None, &mut step).unwrap().unwrap();
        assert!((cold - 0.7).abs() < 1e-9, "{cold}");
    }

    #[test]
    fn newton_and_bracketing_search_find_one_root() {
        let mut exponential = |x: f64| -> Result<(f64, f64)> { Ok(((x / 0.026).exp() * 1e-12 - 1e-6, (x / 0.026).exp() * 1e-12 / 0.026)) };
        let exact = 0.026 * 1e6f64.ln();
        for start in [None, Some(0.05), Some(0.9)] {
            let newton = bisect(Method::Newton, 0.0, 1.0, start, &mut exponential).unwrap().unwrap();
            assert!((newton - exact).abs() < 1e-12, "{start:?}: {newton} against {exact}");
        }
        let bracket = bisect(Method::Bracket, 0.0, 1.0, None, &mut exponential).unwrap().unwrap();
        assert!((bracket - exact).abs() < 1e-12, "{bracket} against {exact}");
    }

    #[test]
    fn a_root_outside_the_range_is_none_from_either_side() {
        for method in [Method::Newton, Method::Bracket] {
            for start in [None, Some(0.3)] {
                assert_eq!(bisect(method, 0.0, 0.5, start, &mut step).unwrap(), None, "{method:?} {start:?}");
                assert_eq!(bisect(method, 0.9, 1.2, start.map(|x| x + 0.9), &mut step).unwrap(), None, "{method:?} {start:?}");
                let below = settle(method, 0.9, 1.2, start.map(|x| x + 0.9), &mut step).unwrap();
                assert_eq!((below.value, below.clamped), (0.9, Some(Edge::Low)));
                let above = settle(method, 0.0, 0.5, start, &mut step).unwrap();
                assert_eq!((above.value, above.clamped), (0.5, Some(Edge::High)));
            }
        }
        assert!(settle(Method::Newton, 0.5, 0.5, None, &mut step).unwrap_err().to_string().contains("is empty"));
    }

    #[test]
    fn a_search_that_reaches_its_cap_is_unsolved() {
        let mut count = 0;
        let mut counted = |x: f64| {
            count += 1;
            step(x)
        };
        let error = find_within(Method::Newton, 0.0, 1.2, Some(0.05), 3, &mut counted).unwrap_err().to_string();
        assert!(error.contains("no root found in 3 steps") && error.contains("unsolved"), "{error}");
        assert_eq!(count, 3);
        // the same search with room converges
        assert!(matches!(find_within(Method::Newton, 0.0, 1.2, Some(0.05), SEARCH_STEPS, &mut step).unwrap(), Root::At(_)));
    }

    /// The slopes that the solve steps on, against central differences inside one cell of a
    /// real table, and the scaling of a device.
    #[test]
    fn current_slopes_against_differences() {
        for (kit, device) in [("sg13g2", "sg13_lv_nmos"), ("sky130", "sky130_fd_pr__pfet_01v8_lvt")] {
            let table = tt_table(kit, device);
            let bias = Bias { l_um: 0.5, vsb: 0.13, vds: 0.37, vgs: 0.553 };
            let current = table.current(&table.spans(bias).unwrap());
            let delta = 1e-7;
            let id = |bias: Bias| table.id_at(bias).unwrap();
            let differences = [
                (current.d_vgs, (id(Bias { vgs: bias.vgs + delta, ..bias }) - id(Bias { vgs: bias.vgs - delta, ..bias })) / (2.0 * delta)),
                (current.d_vds, (id(Bias { vds: bias.vds + delta, ..bias }) - id(Bias { vds: bias.vds - delta, ..bias })) / (2.0 * delta)),
                (current.d_vsb, (id(Bias { vsb: bias.vsb + delta, ..bias }) - id(Bias { vsb: bias.vsb - delta, ..bias })) / (2.0 * delta)),
            ];
            for (slope, difference) in differences {
                assert!((slope - difference).abs() <= 1e-5 * difference.abs(), "{kit}: {slope} against {difference}");
            }
            // d_vsb is negative (the threshold rises), d_vgs and d_vds positive
            assert!(current.d_vgs > 0.0 && current.d_vds > 0.0 && current.d_vsb < 0.0, "{kit}: {current:?}");
        }
    }

    #[test]
    fn phase_margin_by_hand() {
        // poles far away leave 90 degrees
        assert!((phase_margin(20e6, 1e15, 1e15, 1e15, 1e15) - 90.0).abs() < 1e-5);
        // da pole at GBW: 45 degrees lost
        assert!((phase_margin(20e6, 20e6, 1e15, 1e15, 1e15) - 45.0).abs() < 1e-5);
        // ob pole at GBW and its zero at 2 GBW: 45 - atan(0.5) = 45 - 26.565 degrees
        assert!((phase_margin(20e6, 1e15, 20e6, 1e15, 1e15) - (90.0 - 45.0 + 26.565_051)).abs() < 1e-5);
        // xa pole at GBW and its zero at 3 GBW: 90 - 45 + 18.435 degrees
        assert!((phase_margin(20e6, 1e15, 1e15, 20e6, 60e6) - (90.0 - 45.0 + 18.434_949)).abs() < 1e-5);
        // a lower pole costs more, a lower zero gives back more, in both orders
        assert!(phase_margin(20e6, 40e6, 1e15, 1e15, 1e15) < phase_margin(20e6, 80e6, 1e15, 1e15, 1e15));
        assert!(phase_margin(20e6, 1e15, 1e15, 20e6, 40e6) > phase_margin(20e6, 1e15, 1e15, 20e6, 80e6));
    }

    #[test]
    fn band_power_by_hand() {
        let thermal = Row { sth: 1e-24, ..Row::default() };
        assert!((band_power(&thermal) - 1e-24 * 499.5).abs() < 1e-36);
        let flicker = Row { sfl: 1e-20, fexp: 1.0, ..Row::default() };
        assert!((band_power(&flicker) - 1e-20 * 1000f64.ln()).abs() < 1e-30);
        // fexp 2: 1/0.5 - 1/500 = 1.998
        let steep = Row { sfl: 1e-20, fexp: 2.0, ..Row::default() };
        assert!((band_power(&steep) - 1e-20 * 1.998).abs() < 1e-30);
    }

    #[test]
    fn within_3db_by_hand() {
        // gains 10, 50, 100, 80, 70, 20 at 0.1 V steps: 100 / sqrt 2 = 70.7, so 0.2 to 0.3 V
        let gains: Vec<(f64, f64)> = [10.0, 50.0, 100.0, 80.0, 70.0, 20.0].iter().enumerate().map(|(index, gain)| (0.1 * index as f64, *gain)).collect();
        assert!((within_3db(&gains) - 0.1).abs() < 1e-12);
        // the same gains in reverse order give the same width
        let reversed: Vec<(f64, f64)> = gains.iter().rev().enumerate().map(|(index, (_, gain))| (0.1 * index as f64, *gain)).collect();
        assert!((within_3db(&reversed) - 0.1).abs() < 1e-12);
        // 70.8 just over the floor counts
        let wider: Vec<(f64, f64)> = [10.0, 50.0, 100.0, 80.0, 70.8, 20.0].iter().enumerate().map(|(index, gain)| (0.1 * index as f64, *gain)).collect();
        assert!((within_3db(&wider) - 0.2).abs() < 1e-12);
        assert_eq!(within_3db(&[]), 0.0);
    }

    fn point(vds: f64, vdsat: f64) -> Point {
        Point { vds, row: Row { vdsat, ..Row::default() } }
    }

    fn op(margins: &[(&'static str, f64)]) -> OperatingPoint {
        let devices = margins.iter().map(|&(name, margin)| (name, point(0.3, 0.3 - margin))).collect();
        OperatingPoint { nodes: Nodes::default(), devices }
    }

    #[test]
    fn least_margin_in_both_orders() {
        let tt = op(&[("P2", 0.040), ("N2", 0.080)]);
        let ss = op(&[("P2", -0.020), ("N2", 0.060)]);
        let ff = op(&[("P2", 0.050), ("N2", -0.010)]);
        let forward = [("tt", &tt), ("ss_hot", &ss), ("ff_cold", &ff)];
        let backward = [("ff_cold", &ff), ("ss_hot", &ss), ("tt", &tt)];
        for points in [&forward[..], &backward[..]] {
            let (name, corner, margin) = least_margin(points).unwrap();
            assert_eq!((name, corner), ("P2", "ss_hot"));
            assert!((margin + 0.020).abs() < 1e-12);
        }
        let even = op(&[("P2", 0.010), ("N2", 0.010)]);
        assert_eq!(least_margin(&[("tt", &even), ("sf", &even)]).map(|(name, corner, _)| (name, corner)), Some(("N2", "sf")));
        assert_eq!(least_margin(&[("sf", &even), ("tt", &even)]).map(|(name, corner, _)| (name, corner)), Some(("N2", "sf")));
        assert!(least_margin(&[]).is_none());
    }

    fn sg13g2() -> Kit {
        kit::open(&root().join("kits"), "sg13g2").unwrap()
    }

    fn limits() -> PathBuf {
        root().join("signoff/ota_sg13g2.limits.toml")
    }

    /// P2 leaves saturation at one corner only, and the model reports it there whichever way
    /// round the corners come.
    #[test]
    fn p2_out_of_saturation_at_one_corner() {
        let kit = sg13g2();
        let sizing = sizing::load(&root().join("tests/cases/model/sg13g2_p2_triode.toml"), &kit).unwrap();
        let model = Model::new(&kit, &sizing).unwrap();
        let pelgrom = crate::pelgrom::load(&root().join("build/tables/sg13g2/pelgrom.tsv")).unwrap();
        let corners = sweep::corners(&limits()).unwrap();
        let mut figures = Vec::new();
        for corner in &corners {
            let tables = CornerTables::load(&root().join("build/tables/sg13g2"), corner, &model.models()).unwrap();
            figures.push(model.figures(&tables, &pelgrom).unwrap());
        }
        let failing: Vec<(&str, &str)> = figures
            .iter()
            .flat_map(|item| margins(&item.op).into_iter().filter(|(_, margin)| *margin < 0.0).map(|(name, _)| (name, item.corner.as_str())))
            .collect();
        assert_eq!(failing.len(), 1, "{failing:?}");
        assert!(matches!(failing[0].0, "P2" | "N2"), "{failing:?}");

        let forward: Vec<(&str, &OperatingPoint)> = figures.iter().map(|item| (item.corner.as_str(), &item.op)).collect();
        let backward: Vec<(&str, &OperatingPoint)> = forward.iter().rev().copied().collect();
        let (name, corner, _) = least_margin(&forward).unwrap();
        assert_eq!((name, corner), failing[0]);
        let (name, corner, _) = least_margin(&backward).unwrap();
        assert_eq!((name, corner), failing[0]);

        let text = crate::report::model_table(&figures, &crate::report::spec_rows(&limits()).unwrap());
        assert!(text.contains(&format!("{} out of saturation at {}", failing[0].0, failing[0].1)), "{text}");
    }

    fn refusal(file: &str) -> String {
        let kit = sg13g2();
        let path = root().join("tests/cases/model").join(file);
        let result = sizing::load(&path, &kit).and_then(|sizing| Model::new(&kit, &sizing).map(|_| ()));
        format!("{:#}", result.unwrap_err())
    }

    #[test]
    fn garbled_sizings_fail() {
        for (file, phrase) in [
            ("missing_device.toml", "sizing has no [device.P2]"),
            ("negative_width.toml", "N2: w_um = -2 is under the least width"),
            ("narrow_width.toml", "N0: w_um = 0.145 is under the least width 0.15"),
            ("no_amplifier.toml", "sizing has no [amplifier]"),
            ("extra_group.toml", "sizing has [device.N9], which the amplifier does not have"),
            ("wrong_polarity.toml", "P3: sg13_lv_nmos has the wrong polarity"),
        ] {
            let text = refusal(file);
            assert!(text.contains(phrase), "{file}: {text}");
        }
    }

    #[test]
    fn unknown_corner_fails() {
        let corners = sweep::corners(&limits()).unwrap();
        let error = select_corners(corners.clone(), &["nocorner".into()], &limits()).unwrap_err().to_string();
        assert!(error.contains("unknown corner 'nocorner'") && error.contains("tt, ss_hot, ff_cold, sf, fs"), "{error}");
        let chosen = select_corners(corners, &["ff_cold".into(), "tt".into()], &limits()).unwrap();
        let names: Vec<&str> = chosen.iter().map(|corner| corner.name.as_str()).collect();
        assert_eq!(names, ["tt", "ff_cold"]);
    }
}
