// ==============================================================================
// mos_array.rs: MOS mirrors and differential pairs in rows of islands
// ==============================================================================

use crate::cell::{Cell, Library, PinUse};
use crate::device::mos::{Flavour, Head, Mos, Polarity};
use crate::geom::{Point, Rect, GRID};
use crate::primitive::guard_ring::{GuardRing, RingKind};
use crate::primitive::placement::{self, Entry, Header};
use crate::tech::sg13g2::*;

// Every slot is an island of two fingers on one drain strip, with its two
// outer strips on its own Activ, so that islands of different groups can sit
// side by side and a cascode row can copy the row below it exactly.
const FINGERS: usize = 2;

// Metal1 over strips and Metal2 tracks, wide enough for a Via1 with the end
// cap enclosure on every side and still no wide line
const STRIP_METAL: i64 = V1_A + 2 * V1_C1;
const TRACK: i64 = V1_A + 2 * V1_C1;
const TRACK_PITCH: i64 = TRACK + MN_B;
const RISER: i64 = VN_A + 2 * VN_C1;
const RISER_PITCH: i64 = RISER + MN_B;
const PIN_LENGTH: i64 = 600;

// rows face each other across the poly end caps
const ROW_GAP: i64 = 2 * GAT_C + GAT_B;

// ring clearance beyond the devices' own implant, well and oxide boxes
const RING_CLEARANCE: i64 = 300;
const RING_MARGIN: i64 = 200;

// ------------------------------------------------------------------------------
// Plan shared by mirrors and pairs
// ------------------------------------------------------------------------------

#[derive(Clone, Debug, PartialEq)]
pub struct Island {
    pub group: Option<usize>,
    pub unit: Option<usize>,
    pub outer: String,
    pub centre: String,
    pub gate: String,
    pub rule: String,
}

impl Island {
    // strips, gate and body all on the rail
    fn dummy(rail: &str) -> Island {
        Island {
            group: None,
            unit: None,
            outer: rail.to_string(),
            centre: rail.to_string(),
            gate: rail.to_string(),
            rule: "dummy island at the row end".into(),
        }
    }
}

#[derive(Clone, Debug, PartialEq)]
pub struct Row {
    pub device: Mos,
    pub head: Head,
    pub islands: Vec<Island>,
}

#[derive(Clone, Debug)]
pub struct Plan {
    pub name: String,
    pub primitive: &'static str,
    pub polarity: Polarity,
    pub flavour: Flavour,
    pub rows: Vec<Row>,
    pub ports: Vec<String>,
    pub rail: String,
    pub terminals: Vec<String>,
    pub groups: Vec<usize>,
    pub unit_fingers: usize,
    pub ring_width: i64,
}

// One finger as the record lists it
#[derive(Clone, Debug, PartialEq)]
pub struct Finger {
    pub col: usize,
    pub row: usize,
    pub origin: Point,
    pub mirrored: bool,
    pub unit: Option<usize>,
    pub group: Option<usize>,
    pub terminal: String,
    pub rule: String,
}

// An array size must be an even number of grid steps. An odd one puts a gate
// centre on a half nanometre, which the record cannot hold, or the strip
// tracks of a finger's middle off the grid.
fn even_steps(cell: &str, parameter: &str, value: i64) -> Result<(), String> {
    if value % (2 * GRID) != 0 {
        return Err(format!(
            "{cell}: {parameter} {value} nm is not a whole number of {} nm steps, which puts gate centres or strip tracks off the {GRID} nm grid",
            2 * GRID
        ));
    }
    Ok(())
}

// Half of a row of slots, spread so that every group keeps pace with its
// share; the row is this half and its mirror image, so every group has its
// centroid on the row's centre.
pub fn interdigitate(slots: &[usize]) -> Result<Vec<usize>, String> {
    if slots.is_empty() || slots.contains(&0) {
        return Err(format!("slot counts {slots:?} leave a group empty"));
    }
    if let Some(g) = slots.iter().position(|&n| n % 2 == 1) {
        return Err(format!("group {g} has {} slots, and a mirrored row needs an even count", slots[g]));
    }
    let half: Vec<usize> = slots.iter().map(|n| n / 2).collect();
    let total: usize = half.iter().sum();
    let mut placed = vec![0usize; half.len()];
    let mut order = Vec::new();
    for step in 1..=total {
        // largest lag behind the even share, lowest group on a tie
        let lag = |g: usize| (half[g] * step) as i64 - (placed[g] * total) as i64;
        let g = (0..half.len())
            .filter(|&g| placed[g] < half[g])
            .max_by_key(|&g| (lag(g), std::cmp::Reverse(g)))
            .ok_or("no group left")?;
        placed[g] += 1;
        order.push(g);
    }
    let mut row = order.clone();
    row.extend(order.iter().rev());
    Ok(row)
}

impl Plan {
    fn validate(&self) -> Result<(), String> {
        if self.rows.is_empty() || self.rows.len() > 2 {
            return Err(format!("{}: {} rows, and the track plan holds one or two", self.name, self.rows.len()));
        }
        // SPICE folds case, so ports and internal nets are told apart
        // without it
        let mut seen: Vec<String> = Vec::new();
        for port in &self.ports {
            if seen.contains(&port.to_lowercase()) {
                return Err(format!("{}: port {port} is given twice, or twice but for case", self.name));
            }
            seen.push(port.to_lowercase());
        }
        for row in &self.rows {
            for net in row.islands.iter().flat_map(|i| [&i.outer, &i.centre, &i.gate]) {
                if !self.ports.contains(net) && seen.contains(&net.to_lowercase()) {
                    return Err(format!("{}: a port differs from the internal net {net} only in case", self.name));
                }
            }
        }

        for (r, row) in self.rows.iter().enumerate() {
            row.device.validate().map_err(|e| format!("{}: row {r}: {e}", self.name))?;
            even_steps(&self.name, &format!("row {r} w"), row.device.w)?;
            even_steps(&self.name, &format!("row {r} l"), row.device.l)?;
            if row.device.fingers != FINGERS {
                return Err(format!("{}: islands have {FINGERS} fingers", self.name));
            }
            let tracks = self.tracks(r).len() as i64;
            let (low, high) = self.track_span(row)?;
            if tracks * TRACK_PITCH - MN_B > high - low {
                return Err(format!(
                    "{}: {tracks} tracks do not fit over a finger {} nm wide and keep Mn.b from its gate track",
                    self.name, row.device.w
                ));
            }
            if row.islands.len() != self.rows[0].islands.len() {
                return Err(format!("{}: rows of unequal length", self.name));
            }
        }
        Ok(())
    }

    // Nets that a row's strips carry to tracks over it, ports in port order
    // and then the internal nets, which the first row alone carries to join
    // the islands of one group
    fn tracks(&self, r: usize) -> Vec<String> {
        let row = &self.rows[r];
        let mut out: Vec<String> = Vec::new();
        for island in row.islands.iter().filter(|i| i.group.is_some()) {
            for net in [&island.outer, &island.centre] {
                if (r == 0 || !self.joined(net)) && !out.contains(net) {
                    out.push(net.clone());
                }
            }
        }
        out.sort_by_key(|net| (self.ports.iter().position(|p| p == net).unwrap_or(usize::MAX), net.clone()));
        out
    }

    // Span of a row's strip tracks over its fingers, from the row's Activ.
    // The first gate track runs over the gate heads, outside the Activ, and
    // the strip tracks keep Mn.b from it.
    fn track_span(&self, row: &Row) -> Result<(i64, i64), String> {
        let (_, _, pad) = row.device.head(row.head)?.ok_or("a row without a gate head")?;
        let gate = pad.centre().y;
        Ok(if row.head == Head::Above {
            (0, (gate - TRACK / 2 - MN_B).min(row.device.w))
        } else {
            ((gate + TRACK / 2 + MN_B).max(0), row.device.w)
        })
    }

    fn gate_tracks(&self, row: &Row) -> Vec<String> {
        let mut out: Vec<String> = Vec::new();
        for island in row.islands.iter().filter(|i| i.group.is_some()) {
            if !out.contains(&island.gate) {
                out.push(island.gate.clone());
            }
        }
        out.sort_by_key(|net| self.ports.iter().position(|p| p == net).unwrap_or(usize::MAX));
        out
    }

    // internal nets, joined strip to strip between the rows
    fn joined(&self, net: &str) -> bool {
        !self.ports.iter().any(|p| p == net)
    }

    fn pitch(&self) -> i64 {
        let widest = self.rows.iter().map(|r| r.device.strip_x(FINGERS) + CNT_A + CNT_C).max().unwrap_or(0);
        widest + ACT_B
    }

    fn row_y(&self, r: usize) -> i64 {
        self.rows[..r].iter().map(|row| row.device.w + ROW_GAP).sum()
    }

    fn island_origin(&self, r: usize, k: usize) -> Point {
        let device = &self.rows[r].device;
        let width = device.strip_x(FINGERS) + CNT_A + CNT_C;
        let centre = k as i64 * self.pitch() + self.pitch() / 2;
        Point::new(centre - width / 2, self.row_y(r))
    }

    // strip centre x in the island's frame
    fn strip_centre(device: &Mos, j: usize) -> i64 {
        device.strip_x(j) + CNT_A / 2
    }

    pub fn fingers(&self) -> Result<Vec<Finger>, String> {
        self.validate()?;
        let mut out = Vec::new();
        for (r, row) in self.rows.iter().enumerate() {
            let geometry = row.device.geometry()?;
            for (k, island) in row.islands.iter().enumerate() {
                let at = self.island_origin(r, k);
                for (f, gate) in geometry.gates.iter().enumerate() {
                    let c = gate.centre();
                    out.push(Finger {
                        col: k * FINGERS + f,
                        row: r,
                        origin: Point::new(at.x + c.x, at.y + c.y),
                        mirrored: row.head == Head::Above,
                        unit: island.unit,
                        group: island.group,
                        terminal: island.group.map_or(self.rail.clone(), |g| self.terminals[g].clone()),
                        rule: island.rule.clone(),
                    });
                }
            }
        }
        Ok(out)
    }

    fn ring_kind(&self) -> RingKind {
        match self.polarity {
            Polarity::N => RingKind::Substrate,
            Polarity::P => RingKind::NWell,
        }
    }

    // ring around every device box and gate wire, before the shift to the origin
    fn ring(&self, lib: &Library, cells: &[(Point, String)], wires: &[Rect]) -> Result<GuardRing, String> {
        let mut inner: Option<Rect> = None;
        for (at, name) in cells {
            let b = lib.bbox(name)?.shifted(at.x, at.y);
            inner = Some(inner.map_or(b, |i| i.union(&b)));
        }
        for w in wires {
            inner = Some(inner.map_or(*w, |i| i.union(w)));
        }
        let kind = self.ring_kind();
        let margin = match kind {
            RingKind::Substrate => RING_MARGIN,
            RingKind::NWell => NW_E,
        };
        let inner = inner.ok_or("no device to ring")?.grown(RING_CLEARANCE + margin);
        GuardRing { kind, inner, width: self.ring_width, implant_margin: margin }.fitted().map_err(|e| format!("{}: {e}", self.name))
    }

    // Builds the cell and returns its placement record
    pub fn build(&self, lib: &mut Library) -> Result<String, String> {
        self.validate()?;
        let mut cell = Cell::new(&self.name);
        for port in &self.ports {
            let usage = if *port == self.rail {
                if self.polarity == Polarity::N {
                    PinUse::Ground
                } else {
                    PinUse::Power
                }
            } else {
                PinUse::Analog
            };
            cell.port(port, usage);
        }

        // islands
        let mut placed: Vec<(Point, String)> = Vec::new();
        let mut wires: Vec<Rect> = Vec::new();
        let mut rail_strips: Vec<Rect> = Vec::new();
        let mut pads: Vec<Rect> = Vec::new();
        for (r, row) in self.rows.iter().enumerate() {
            let device = lib_device(lib, &row.device, row.head)?;
            let geometry = row.device.geometry()?;
            let (_, _, pad) = row.device.head(row.head)?.ok_or("a row without a gate head")?;
            for (k, island) in row.islands.iter().enumerate() {
                let at = self.island_origin(r, k);
                let nets: [&str; 4] = if island.group.is_some() {
                    [&island.centre, &island.gate, &island.outer, &self.rail]
                } else {
                    [&self.rail; 4]
                };
                cell.place(&format!("M{r}_{k}"), &device, at, &nets);
                placed.push((at, device.clone()));
                for j in 0..=FINGERS {
                    let x = at.x + Self::strip_centre(&row.device, j);
                    let strip = Rect::new(x - STRIP_METAL / 2, at.y, x + STRIP_METAL / 2, at.y + geometry.extent.y1);
                    cell.rect(METAL1, strip);
                }
                let pad = pad.shifted(at.x, at.y);
                pads.push(pad);

                // dummies: strips, gate and rail in one Metal1 comb
                if island.group.is_none() {
                    let left = at.x + Self::strip_centre(&row.device, 0) - STRIP_METAL / 2;
                    let right = at.x + Self::strip_centre(&row.device, FINGERS) + STRIP_METAL / 2;
                    let bar = Rect::new(left, pad.y0, right, pad.y1);
                    cell.rect(METAL1, bar);
                    wires.push(bar);
                    for j in 0..=FINGERS {
                        let x = at.x + Self::strip_centre(&row.device, j);
                        let (y0, y1) =
                            if row.head == Head::Below { (pad.y0, at.y) } else { (at.y + geometry.extent.y1, pad.y1) };
                        cell.rect(METAL1, Rect::new(x - STRIP_METAL / 2, y0, x + STRIP_METAL / 2, y1));
                    }
                    rail_strips.push(bar);
                }
            }
        }

        // One pSD and one ThickGateOx box a row over its islands' own boxes.
        // Islands are centred on the pitch of the widest row, so a row of
        // shorter gates leaves gaps between the islands' boxes that can fall
        // under pSD.b or TGO.e.
        for (r, row) in self.rows.iter().enumerate() {
            let device = lib.get(&row.device.cell_name(row.head)).ok_or("device cell missing")?;
            for layer in [PSD, THICKGATEOX] {
                let Some(own) = device.drawn.iter().filter(|d| d.layer == layer).map(|d| d.shape.bbox()).reduce(|a, b| a.union(&b)) else {
                    continue;
                };
                let first = self.island_origin(r, 0);
                let last = self.island_origin(r, row.islands.len() - 1);
                cell.rect(layer, own.shifted(first.x, first.y).union(&own.shifted(last.x, last.y)));
            }
        }

        // centre strips joined between the rows
        if self.rows.len() == 2 {
            let top_of_first = self.rows[0].device.w;
            for k in 0..self.rows[0].islands.len() {
                let (low, high) = (&self.rows[0].islands[k], &self.rows[1].islands[k]);
                if low.group.is_some() && low.centre == high.centre && self.joined(&low.centre) {
                    let x = self.island_origin(0, k).x + Self::strip_centre(&self.rows[0].device, 1);
                    cell.rect(METAL1, Rect::new(x - STRIP_METAL / 2, top_of_first, x + STRIP_METAL / 2, self.row_y(1)));
                }
            }
        }

        // Gate tracks centred over the heads, and further out for a second
        // gate net, which each of its heads reaches by a stub
        let mut gate_tracks: Vec<(String, i64, i64)> = Vec::new();
        for (r, row) in self.rows.iter().enumerate() {
            let (_, _, pad) = row.device.head(row.head)?.ok_or("a row without a gate head")?;
            let outwards = if row.head == Head::Below { -1 } else { 1 };
            for (t, net) in self.gate_tracks(row).iter().enumerate() {
                let y = self.row_y(r) + pad.centre().y + outwards * t as i64 * TRACK_PITCH;
                let (y0, y1) = (y - TRACK / 2, y + TRACK / 2);
                gate_tracks.push((net.clone(), y0, y1));
                for (k, island) in row.islands.iter().enumerate() {
                    if island.group.is_none() || &island.gate != net {
                        continue;
                    }
                    let at = self.island_origin(r, k);
                    let x = at.x + Self::strip_centre(&row.device, 1);
                    if t > 0 {
                        let head = pad.shifted(at.x, at.y);
                        let stub =
                            Rect::new(x - STRIP_METAL / 2, y0.min(head.y0), x + STRIP_METAL / 2, y1.max(head.y1));
                        cell.rect(METAL1, stub);
                        wires.push(stub);
                    }
                    cell.rect(VIA1, Rect::centred(x, y, V1_A, V1_A)?);
                }
            }
        }
        wires.extend(pads);

        // ring, and every wire out to the risers on its right
        let ring = self.ring(lib, &placed, &wires)?;
        let (ring_cell, ring_at) = ring.build(lib)?;
        cell.place("RING", &ring_cell, ring_at, &[]);
        let outer = ring.outer();
        let well_edge = outer.x1 + RING_MARGIN.max(NW_E);
        let risers: Vec<&String> = self.ports.iter().filter(|p| **p != self.rail).collect();
        let riser_x = |net: &str| -> Option<i64> {
            risers.iter().position(|r| r.as_str() == net).map(|k| well_edge + MN_B + RISER / 2 + k as i64 * RISER_PITCH)
        };
        let top = outer.y1 + RING_MARGIN.max(NW_E) + MN_B + PIN_LENGTH;
        let mut riser_low: Vec<Option<i64>> = vec![None; risers.len()];
        let left = outer.x0 + ring.width / 2;

        let mut lay_track = |cell: &mut Cell, net: &str, y0: i64, y1: i64| -> Result<(), String> {
            let y = (y0 + y1) / 2;
            if net == self.rail {
                let right = self.island_origin(0, self.rows[0].islands.len() - 1).x + self.pitch();
                cell.rect(METAL2, Rect::new(left - TRACK / 2, y0, right, y1));
                cell.rect(VIA1, Rect::centred(left, y, V1_A, V1_A)?);
                return Ok(());
            }
            if self.joined(net) {
                let xs: Vec<i64> = self
                    .rows
                    .iter()
                    .enumerate()
                    .flat_map(|(r, row)| {
                        row.islands
                            .iter()
                            .enumerate()
                            .filter(move |(_, i)| i.centre == net && i.group.is_some())
                            .map(move |(k, _)| (r, k))
                    })
                    .map(|(r, k)| self.island_origin(r, k).x + Self::strip_centre(&self.rows[r].device, 1))
                    .collect();
                let (lo, hi) = (xs.iter().min().ok_or("internal net on no strip")?, xs.iter().max().unwrap());
                cell.rect(METAL2, Rect::new(lo - TRACK / 2, y0, hi + TRACK / 2, y1));
                return Ok(());
            }
            let x = riser_x(net).ok_or_else(|| format!("{}: net {net} has no pin", self.name))?;
            cell.rect(METAL2, Rect::new(outer.x0 + ring.width, y0, x + RISER / 2, y1));
            cell.rect(VIA2, Rect::centred(x, y, VN_A, VN_A)?);
            let k = risers.iter().position(|r| r.as_str() == net).unwrap();
            riser_low[k] = Some(riser_low[k].map_or(y0, |low: i64| low.min(y0)));
            Ok(())
        };

        // strip tracks over each row, centred where the gate track leaves
        // room, with a via on every strip of the net
        for (r, row) in self.rows.iter().enumerate() {
            let nets = self.tracks(r);
            let band = nets.len() as i64 * TRACK_PITCH - MN_B;
            let (low, high) = self.track_span(row)?;
            let start = self.row_y(r) + ((row.device.w - band) / 2).clamp(low, high - band);
            for (t, net) in nets.iter().enumerate() {
                let y0 = start + t as i64 * TRACK_PITCH;
                lay_track(&mut cell, net, y0, y0 + TRACK)?;
                for (k, island) in row.islands.iter().enumerate() {
                    if island.group.is_none() {
                        continue;
                    }
                    let at = self.island_origin(r, k);
                    for j in 0..=FINGERS {
                        let strip_net = if j == 1 { &island.centre } else { &island.outer };
                        if strip_net == net {
                            let x = at.x + Self::strip_centre(&row.device, j);
                            cell.rect(VIA1, Rect::centred(x, y0 + TRACK / 2, V1_A, V1_A)?);
                        }
                    }
                }
            }
        }
        for (net, y0, y1) in &gate_tracks {
            lay_track(&mut cell, net, *y0, *y1)?;
        }

        // dummies to the ring sides
        for bar in &rail_strips {
            let to_ring = if bar.x0 - outer.x0 < outer.x1 - bar.x1 {
                Rect::new(outer.x0, bar.y0, bar.x0, bar.y1)
            } else {
                Rect::new(bar.x1, bar.y0, outer.x1, bar.y1)
            };
            cell.rect(METAL1, to_ring);
        }

        // risers and pins
        for (k, net) in risers.iter().enumerate() {
            let x = riser_x(net).unwrap();
            let low = riser_low[k].ok_or_else(|| format!("{}: port {net} reaches no track", self.name))?;
            cell.rect(METAL3, Rect::new(x - RISER / 2, low, x + RISER / 2, top));
            cell.pin(net, METAL3, Rect::new(x - RISER / 2, top - PIN_LENGTH, x + RISER / 2, top));
        }
        let [bottom, ..] = ring.sides();
        cell.pin(&self.rail, METAL1, bottom);

        // lower-left corner of the ring's implant or well to the origin
        let corner = ring.outer().grown(ring.implant_margin);
        let offset = Point::new(-corner.x0, -corner.y0);
        cell.shift(offset.x, offset.y);
        lib.add(cell)?;
        self.record(offset)
    }

    // Placement record: every finger with its gate centre in the built cell
    fn record(&self, offset: Point) -> Result<String, String> {
        let header = Header {
            cell: &self.name,
            primitive: self.primitive,
            source: "altis/src/primitive/mos_array.rs",
            device: self.rows[0].device.model(),
            origin: "gate centre",
            ground: &self.rail,
            groups: &self.groups,
            instances: self.unit_fingers,
            grid: (self.rows[0].islands.len() * FINGERS, self.rows.len()),
            pitch: (self.pitch(), if self.rows.len() > 1 { self.row_y(1) } else { 0 }),
            ring_kind: self.ring_kind().tag(),
            ring_width: self.ring_width,
            extra: Vec::new(),
        };
        let entries: Vec<Entry> = self
            .fingers()?
            .into_iter()
            .map(|f| {
                let row = &self.rows[f.row];
                Entry {
                    grid: (f.col, f.row),
                    origin: Point::new(f.origin.x + offset.x, f.origin.y + offset.y),
                    orientation: if f.mirrored { "MX" } else { "R0" },
                    keys: vec![
                        ("gate_nm", format!("[{}, {}]", row.device.l, row.device.w)),
                        ("gate_net", placement::quote(&row.islands[f.col / FINGERS].gate)),
                    ],
                    unit: f.unit,
                    group: f.group,
                    terminal: f.terminal,
                    rule: f.rule,
                }
            })
            .collect();
        Ok(placement::write(&header, &entries))
    }
}

fn lib_device(lib: &mut Library, device: &Mos, head: Head) -> Result<String, String> {
    let cell = device.layout(head)?;
    let name = cell.name.clone();
    lib.add(cell)?;
    Ok(name)
}

// ------------------------------------------------------------------------------
// Mirror
// ------------------------------------------------------------------------------

// Outputs in ratio units of `unit_fingers` fingers each; with a cascode, each
// island of the mirror row has its cascode island straight above it
#[derive(Clone, Debug)]
pub struct MosMirror {
    pub name: String,
    pub polarity: Polarity,
    pub flavour: Flavour,
    pub w: i64,
    pub l: i64,
    pub cascode_l: Option<i64>,
    pub ratios: Vec<usize>,
    pub unit_fingers: usize,
    pub outputs: Vec<String>,
    pub gate: String,
    pub cascode_gate: String,
    pub rail: String,
    pub ring_width: i64,
}

impl MosMirror {
    pub fn plan(&self) -> Result<Plan, String> {
        if self.ratios.len() != self.outputs.len() || self.ratios.is_empty() {
            return Err(format!("{}: {} ratios for {} outputs", self.name, self.ratios.len(), self.outputs.len()));
        }
        if self.unit_fingers % (2 * FINGERS) != 0 || self.unit_fingers == 0 {
            return Err(format!("{}: a unit of {} fingers is no whole pair of islands", self.name, self.unit_fingers));
        }
        if let Some(k) = self.ratios.iter().position(|&r| r == 0) {
            return Err(format!("{}: output {} has a ratio of 0 and no unit", self.name, self.outputs[k]));
        }

        // a cascoded mirror names its internal nets X0, X1 and so on
        if self.cascode_l.is_some() {
            let ports = self.outputs.iter().chain([&self.gate, &self.cascode_gate, &self.rail]);
            for port in ports {
                if (0..self.ratios.len()).any(|g| format!("X{g}").eq_ignore_ascii_case(port)) {
                    return Err(format!("{}: port {port} takes the name of an internal net of the cascoded mirror", self.name));
                }
            }
        }
        even_steps(&self.name, "w", self.w)?;
        even_steps(&self.name, "l", self.l)?;
        if let Some(l) = self.cascode_l {
            even_steps(&self.name, "cascode_l", l)?;
        }
        let per_unit = self.unit_fingers / FINGERS;
        let slots: Vec<usize> = self.ratios.iter().map(|r| r * per_unit).collect();
        let order = interdigitate(&slots)?;
        let half = order.len() / 2;

        // units are mirrored pairs of islands, counted within each group
        let mut seen = vec![0usize; self.ratios.len()];
        let mut unit_of = vec![0usize; order.len()];
        for (i, &g) in order.iter().enumerate().take(half) {
            let first_unit: usize = self.ratios[..g].iter().sum();
            unit_of[i] = first_unit + seen[g] / (per_unit / 2);
            unit_of[order.len() - 1 - i] = unit_of[i];
            seen[g] += 1;
        }
        let internal = |g: usize| format!("X{g}");
        let cascoded = self.cascode_l.is_some();
        let island = |i: usize, outer: &str, centre: String, gate: &str, rule: String| Island {
            group: Some(order[i]),
            unit: Some(unit_of[i]),
            outer: outer.to_string(),
            centre,
            gate: gate.to_string(),
            rule,
        };
        let rule = |i: usize| {
            if i < half {
                format!("interdigitated, slot {i} of the half row")
            } else {
                format!("mirror image of slot {}", order.len() - 1 - i)
            }
        };

        let mut mirror = vec![Island::dummy(&self.rail)];
        for (i, &g) in order.iter().enumerate() {
            let drain = if cascoded { internal(g) } else { self.outputs[g].clone() };
            mirror.push(island(i, &self.rail, drain, &self.gate, rule(i)));
        }
        mirror.push(Island::dummy(&self.rail));
        let device = Mos { polarity: self.polarity, flavour: self.flavour, w: self.w, l: self.l, fingers: FINGERS };
        let mut rows = vec![Row { device, head: Head::Below, islands: mirror }];
        let mut ports: Vec<String> = self.outputs.clone();
        ports.push(self.gate.clone());
        if let Some(l) = self.cascode_l {
            let mut cascode = vec![Island::dummy(&self.rail)];
            for (i, &g) in order.iter().enumerate() {
                cascode.push(island(
                    i,
                    &self.outputs[g],
                    internal(g),
                    &self.cascode_gate,
                    format!("cascode over slot {i}"),
                ));
            }
            cascode.push(Island::dummy(&self.rail));
            rows.push(Row { device: Mos { l, ..device }, head: Head::Above, islands: cascode });
            ports.push(self.cascode_gate.clone());
        }
        ports.push(self.rail.clone());
        let fingers_per_unit = self.unit_fingers * rows.len();
        Ok(Plan {
            name: self.name.clone(),
            primitive: "MosMirror",
            polarity: self.polarity,
            flavour: self.flavour,
            rows,
            ports,
            rail: self.rail.clone(),
            terminals: self.outputs.clone(),
            groups: self.ratios.clone(),
            unit_fingers: fingers_per_unit,
            ring_width: self.ring_width,
        })
    }
}

// ------------------------------------------------------------------------------
// Differential pair
// ------------------------------------------------------------------------------

// ABBA row of `islands` islands a side, or with `quad` a second row BAAB
#[derive(Clone, Debug)]
pub struct MosPair {
    pub name: String,
    pub polarity: Polarity,
    pub flavour: Flavour,
    pub w: i64,
    pub l: i64,
    pub islands: usize,
    pub quad: bool,
    pub inputs: [String; 2],
    pub drains: [String; 2],
    pub tail: String,
    pub rail: String,
    pub ring_width: i64,
}

impl MosPair {
    pub fn plan(&self) -> Result<Plan, String> {
        let rows_count = if self.quad { 2 } else { 1 };
        if self.islands == 0 || self.islands % rows_count != 0 {
            return Err(format!("{}: {} islands a side do not split over {rows_count} rows", self.name, self.islands));
        }
        even_steps(&self.name, "w", self.w)?;
        even_steps(&self.name, "l", self.l)?;
        let per_row = self.islands / rows_count;
        if per_row % 2 != 0 {
            return Err(format!("{}: {} islands a side leave {per_row} a row, and an ABBA row takes an even number", self.name, self.islands));
        }
        let order = interdigitate(&[per_row, per_row])?;
        let half = order.len() / 2;
        let device = Mos { polarity: self.polarity, flavour: self.flavour, w: self.w, l: self.l, fingers: FINGERS };
        let mut rows = Vec::new();
        for r in 0..rows_count {
            let mut islands = vec![Island::dummy(&self.rail)];
            for (i, &g) in order.iter().enumerate() {
                let side = if r == 1 { 1 - g } else { g };
                let rule = match (r, i < half) {
                    (0, true) => format!("ABBA, slot {i} of the half row"),
                    (0, false) => format!("mirror image of slot {}", order.len() - 1 - i),
                    _ => format!("cross-coupled, other side of slot {i} below"),
                };
                islands.push(Island {
                    group: Some(side),
                    unit: Some(side),
                    outer: self.tail.clone(),
                    centre: self.drains[side].clone(),
                    gate: self.inputs[side].clone(),
                    rule,
                });
            }
            islands.push(Island::dummy(&self.rail));
            rows.push(Row { device, head: if r == 0 { Head::Below } else { Head::Above }, islands });
        }
        let mut ports: Vec<String> = self.inputs.to_vec();
        ports.extend(self.drains.iter().cloned());
        ports.push(self.tail.clone());
        ports.push(self.rail.clone());
        Ok(Plan {
            name: self.name.clone(),
            primitive: "MosPair",
            polarity: self.polarity,
            flavour: self.flavour,
            rows,
            ports,
            rail: self.rail.clone(),
            terminals: self.drains.to_vec(),
            groups: vec![1, 1],
            unit_fingers: self.islands * FINGERS,
            ring_width: self.ring_width,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::tech::Layer;
    use crate::testcells;

    // doubled, so that a half-pitch centre stays an integer
    fn doubled_mean(points: &[Point]) -> (i64, i64) {
        let n = points.len() as i64;
        (points.iter().map(|p| 2 * p.x).sum::<i64>() / n, points.iter().map(|p| 2 * p.y).sum::<i64>() / n)
    }

    #[test]
    fn rows_are_mirrored_halves() {
        assert_eq!(interdigitate(&[2, 2]).unwrap(), [0, 1, 1, 0]);
        assert_eq!(interdigitate(&[2, 2, 4]).unwrap(), [2, 0, 1, 2, 2, 1, 0, 2]);
        for slots in [vec![2, 4], vec![4, 2], vec![2, 6, 4]] {
            let row = interdigitate(&slots).unwrap();
            assert_eq!(row.len(), slots.iter().sum::<usize>());
            let reversed: Vec<usize> = row.iter().rev().copied().collect();
            assert_eq!(row, reversed, "{slots:?}");
            for (g, &n) in slots.iter().enumerate() {
                assert_eq!(row.iter().filter(|&&s| s == g).count(), n, "{slots:?} group {g}");
            }
        }
    }

    #[test]
    fn odd_or_empty_groups_are_refused() {
        assert!(interdigitate(&[2, 3]).unwrap_err().contains("group 1"));
        assert!(interdigitate(&[3, 2]).unwrap_err().contains("group 0"));
        assert!(interdigitate(&[2, 0]).is_err());
        assert!(interdigitate(&[]).is_err());
    }

    #[test]
    fn every_group_centred_on_its_gates() {
        for plan in testcells::mos_plans().unwrap() {
            let fingers = plan.fingers().unwrap();
            let active: Vec<Point> = fingers.iter().filter(|f| f.group.is_some()).map(|f| f.origin).collect();
            let centre = doubled_mean(&active);
            for (g, terminal) in plan.terminals.iter().enumerate() {
                let members: Vec<Point> = fingers.iter().filter(|f| f.group == Some(g)).map(|f| f.origin).collect();
                assert!(!members.is_empty(), "{} group {g}", plan.name);
                assert_eq!(doubled_mean(&members), centre, "{} group {g} on {terminal} is off centre", plan.name);
            }
            let units: usize = plan.groups.iter().sum();
            for u in 0..units {
                let members: Vec<Point> = fingers.iter().filter(|f| f.unit == Some(u)).map(|f| f.origin).collect();
                assert_eq!(members.len(), plan.unit_fingers, "{} unit {u}", plan.name);
                assert_eq!(doubled_mean(&members).0, centre.0, "{} unit {u} is off centre in x", plan.name);
            }
        }
    }

    #[test]
    fn cascode_islands_sit_over_their_mirror_islands() {
        let plan = testcells::mirror_hv().plan().unwrap();
        assert_eq!(plan.rows.len(), 2);
        for (k, (low, high)) in plan.rows[0].islands.iter().zip(&plan.rows[1].islands).enumerate() {
            assert_eq!(low.group, high.group, "island {k}");
            if low.group.is_some() {
                assert_eq!(low.centre, high.centre, "island {k}");
                assert_eq!(high.outer, plan.terminals[low.group.unwrap()]);
            }
            let centre = |r: usize| plan.island_origin(r, k).x + Plan::strip_centre(&plan.rows[r].device, 1);
            assert_eq!(centre(0), centre(1), "island {k} centre strips out of line");
        }
    }

    #[test]
    fn quad_rows_swap_the_sides() {
        let plan = testcells::pair_hv().plan().unwrap();
        let sides = |r: usize| -> Vec<Option<usize>> { plan.rows[r].islands.iter().map(|i| i.group).collect() };
        assert_eq!(sides(0), [None, Some(0), Some(1), Some(1), Some(0), None]);
        assert_eq!(sides(1), [None, Some(1), Some(0), Some(0), Some(1), None]);
        let row = testcells::pair_lv().plan().unwrap();
        assert_eq!(row.rows.len(), 1);
    }

    #[test]
    fn bad_descriptions_fail() {
        let mut short = testcells::mirror_hv();
        short.outputs.pop();
        assert!(short.plan().unwrap_err().contains("3 ratios for 2 outputs"));
        let odd = MosMirror { unit_fingers: 6, ..testcells::mirror_hv() };
        assert!(odd.plan().unwrap_err().contains("6 fingers"));
        let uneven = MosPair { islands: 3, ..testcells::pair_hv() };
        assert!(uneven.plan().is_err());
        let narrow = MosMirror { w: 1000, ..testcells::mirror_hv() };
        let mut lib = Library::default();
        assert!(narrow.plan().unwrap().build(&mut lib).unwrap_err().contains("tracks do not fit"));
    }

    // Least space or notch of a layer in the flattened cell: the least gap
    // between two of its shapes that the layer does not fill, None for none
    fn least_space(lib: &Library, cell: &str, layer: Layer) -> Option<i64> {
        let rects: Vec<Rect> = lib.flatten(cell).unwrap().iter().filter(|d| d.layer == layer).map(|d| d.shape.bbox()).collect();
        let region = crate::check::region::Region::from_rects(&rects);
        let mut least: Option<i64> = None;
        for (i, a) in rects.iter().enumerate() {
            for b in &rects[i + 1..] {
                let (dx, dy) = ((b.x0 - a.x1).max(a.x0 - b.x1), (b.y0 - a.y1).max(a.y0 - b.y1));
                if dx <= 0 && dy <= 0 {
                    continue;
                }
                let gap = Rect::new(a.x1.min(b.x1), a.y1.min(b.y1), a.x0.max(b.x0), a.y0.max(b.y0));
                let gap = Rect::new(gap.x0.min(gap.x1), gap.y0.min(gap.y1), gap.x0.max(gap.x1), gap.y0.max(gap.y1));
                let across = Rect::new(
                    if dx > 0 { gap.x0 } else { a.x0.max(b.x0) },
                    if dy > 0 { gap.y0 } else { a.y0.max(b.y0) },
                    if dx > 0 { gap.x1 } else { a.x1.min(b.x1) },
                    if dy > 0 { gap.y1 } else { a.y1.min(b.y1) },
                );
                if region.covers(&across) {
                    continue;
                }
                let space = if dx > 0 && dy > 0 { ((dx * dx + dy * dy) as f64).sqrt().floor() as i64 } else { dx.max(dy) };
                least = Some(least.map_or(space, |l: i64| l.min(space)));
            }
        }
        least
    }

    fn mirror(polarity: Polarity, flavour: Flavour, w: i64, l: i64, cascode_l: Option<i64>) -> MosMirror {
        MosMirror { polarity, flavour, w, l, cascode_l, ratios: vec![1, 1], outputs: vec!["D0".into(), "D1".into()], ..testcells::mirror_hv() }
    }

    #[test]
    fn least_space_of_pieces() {
        let mut cell = crate::cell::Cell::new("spaces");
        cell.rect(PSD, Rect::new(0, 0, 100, 100));
        cell.rect(PSD, Rect::new(100, 0, 200, 100));
        cell.rect(PSD, Rect::new(500, 0, 600, 100));
        cell.rect(PSD, Rect::new(900, 400, 1000, 500));
        cell.rect(METAL2, Rect::new(0, 0, 100, 1000));
        cell.rect(METAL2, Rect::new(250, 0, 350, 1000));
        cell.rect(METAL2, Rect::new(0, 900, 350, 1000));
        cell.rect(METAL3, Rect::new(0, 0, 100, 100));
        cell.rect(METAL3, Rect::new(250, 0, 350, 100));
        cell.rect(METAL3, Rect::new(100, 0, 250, 100));
        let mut lib = Library::default();
        lib.add(cell).unwrap();
        assert_eq!(least_space(&lib, "spaces", PSD), Some(300));
        assert_eq!(least_space(&lib, "spaces", METAL2), Some(150), "a notch of one piece");
        assert_eq!(least_space(&lib, "spaces", METAL3), None, "a gap filled by a third shape");
        assert_eq!(least_space(&lib, "spaces", METAL4), None);
    }

    // The cascode rows of the code read, a little shorter than the mirror
    // row, and the test cells, whose rows keep pSD.b and TGO.e
    #[test]
    fn row_implants_keep_their_spaces() {
        let cases = [
            mirror(Polarity::P, Flavour::Lv, 2000, 1000, Some(850)),
            mirror(Polarity::P, Flavour::Hv, 2000, 1000, Some(900)),
            mirror(Polarity::N, Flavour::Hv, 2000, 1000, Some(600)),
            testcells::mirror_hv(),
        ];
        for m in cases {
            let plan = m.plan().unwrap();
            let mut lib = Library::default();
            plan.build(&mut lib).unwrap();
            for (layer, rule) in [(PSD, PSD_B), (THICKGATEOX, TGO_E)] {
                if let Some(space) = least_space(&lib, &plan.name, layer) {
                    assert!(space >= rule, "{:?} l {} cascode {:?}: {space} nm between pieces of {layer:?}", m.flavour, m.l, m.cascode_l);
                }
            }
        }
    }

    // Every width from the old fit limit up, for a mirror of three strip
    // tracks, a cascoded mirror whose cascode heads lie above, and a pair
    #[test]
    fn strip_tracks_keep_mn_b_from_the_gate_track() {
        let pair = |w: i64| MosPair { w, ..testcells::pair_lv() }.plan();
        let mut built = 0;
        for w in (1290..=1500).step_by(10) {
            let plans = [
                MosMirror { l: 500, ..mirror(Polarity::N, Flavour::Lv, w, 500, None) }.plan(),
                mirror(Polarity::P, Flavour::Hv, w, 1000, Some(1000)).plan(),
                pair(w),
            ];
            for plan in plans {
                let plan = plan.unwrap();
                let mut lib = Library::default();
                match plan.build(&mut lib) {
                    Ok(_) => {
                        let space = least_space(&lib, &plan.name, METAL2).unwrap();
                        assert!(space >= MN_B, "{} w {w}: Metal2 {space} nm apart", plan.name);
                        built += 1;
                    }
                    Err(e) => {
                        assert!(e.contains("keep Mn.b from its gate track"), "{} w {w}: {e}", plan.name);
                        assert!(w < 1320, "{} w {w} refused", plan.name);
                    }
                }
            }
        }
        assert!(built >= 3 * 18, "only {built} cells built");
    }

    // Every width of an lv nmos mirror from 1290 to 4000 nm in 10 nm steps
    // builds with its ring, but for the three under the track fit
    #[test]
    fn ring_fits_every_mirror_width() {
        let mut refused = Vec::new();
        for w in (1290..=4000).step_by(10) {
            let plan = mirror(Polarity::N, Flavour::Lv, w, 500, None).plan().unwrap();
            if let Err(e) = plan.build(&mut Library::default()) {
                assert!(e.contains("keep Mn.b from its gate track"), "w {w}: {e}");
                refused.push(w);
            }
        }
        assert_eq!(refused, [1290, 1300, 1310]);
    }

    // descriptions whose names clash, each refused with its cause
    #[test]
    fn clashing_names_are_refused() {
        let cascoded = mirror(Polarity::P, Flavour::Lv, 2000, 1000, Some(800));
        let cases = [
            (MosMirror { outputs: vec!["X0".into(), "X1".into()], ..cascoded.clone() }.plan(), "port X0 takes the name of an internal net"),
            (MosMirror { gate: "x1".into(), ..cascoded.clone() }.plan(), "port x1 takes the name of an internal net"),
            (MosMirror { gate: "D0".into(), ..cascoded.clone() }.plan(), "port D0 is given twice"),
            (MosMirror { outputs: vec!["D0".into(), "d0".into()], ..cascoded.clone() }.plan(), "port d0 is given twice"),
            (MosMirror { cascode_gate: "G".into(), ..cascoded.clone() }.plan(), "port G is given twice"),
            (MosPair { tail: "DA".into(), ..testcells::pair_lv() }.plan(), "port DA is given twice"),
            (MosMirror { ratios: vec![1, 0], ..cascoded.clone() }.plan(), "output D1 has a ratio of 0"),
            (MosPair { islands: 3, ..testcells::pair_lv() }.plan(), "3 islands a side leave 3 a row"),
            (MosPair { islands: 2, quad: true, ..testcells::pair_hv() }.plan(), "2 islands a side leave 1 a row"),
        ];
        for (planned, cause) in cases {
            let err = match planned {
                Ok(plan) => plan.build(&mut Library::default()).unwrap_err(),
                Err(e) => e,
            };
            assert!(err.contains(cause), "expected '{cause}' in '{err}'");
        }

        // an uncascoded mirror has no internal nets to clash with
        let plain = MosMirror { outputs: vec!["X0".into(), "X1".into()], cascode_l: None, ..cascoded.clone() };
        assert!(plain.plan().unwrap().build(&mut Library::default()).is_ok());

        // short lengths and narrow rings name the cell
        let short = MosMirror { cascode_l: Some(400), ..mirror(Polarity::N, Flavour::Hv, 2000, 1000, None) };
        let err = short.plan().unwrap().build(&mut Library::default()).unwrap_err();
        assert!(err.starts_with("mirror_hv: row 1: sg13_hv_nmos: length 400 nm"), "{err}");
        let ring = MosMirror { ring_width: 605, ..cascoded.clone() };
        assert!(ring.plan().unwrap().build(&mut Library::default()).unwrap_err().starts_with("mirror_hv: guard ring"));
    }

    // sizes of an odd number of grid steps, each named
    #[test]
    fn odd_step_sizes_are_refused_by_name() {
        let mirror = testcells::mirror_hv();
        for (bad, parameter) in [
            (MosMirror { l: 2005, ..mirror.clone() }, "l 2005 nm"),
            (MosMirror { w: 2005, ..mirror.clone() }, "w 2005 nm"),
            (MosMirror { cascode_l: Some(1005), ..mirror.clone() }, "cascode_l 1005 nm"),
        ] {
            let err = bad.plan().unwrap_err();
            assert!(err.contains(parameter) && err.contains("10 nm steps"), "{err}");
        }
        let pair = testcells::pair_lv();
        assert!(MosPair { l: 1005, ..pair.clone() }.plan().unwrap_err().contains("l 1005 nm"));
        assert!(MosPair { w: 4005, ..pair.clone() }.plan().unwrap_err().contains("w 4005 nm"));
        assert!(MosPair { w: 4010, l: 1010, ..pair }.plan().is_ok());

        // a plan put together by hand is held by its rows
        let mut plan = testcells::pair_lv().plan().unwrap();
        plan.rows[0].device.l = 1005;
        assert!(plan.build(&mut Library::default()).unwrap_err().contains("row 0 l 1005 nm"));
    }

    #[test]
    fn built_cells_have_a_pin_for_every_port() {
        for plan in testcells::mos_plans().unwrap() {
            let mut lib = Library::default();
            let record = plan.build(&mut lib).unwrap();
            let cell = lib.get(&plan.name).unwrap();
            assert_eq!(cell.port_names(), plan.ports.iter().map(|p| p.as_str()).collect::<Vec<_>>());
            for port in &plan.ports {
                assert_eq!(cell.pins.iter().filter(|p| &p.name == port).count(), 1, "{} {port}", plan.name);
            }
            let islands: usize = plan.rows.iter().map(|r| r.islands.len()).sum();
            assert_eq!(cell.instances.len(), islands + 1, "{} islands and the ring", plan.name);
            assert_eq!(record.matches("[[instance]]").count(), islands * FINGERS, "{}", plan.name);
        }
    }
}
