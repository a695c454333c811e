//! The phase routes of mpro4: eight vertical metal 3 buses in the channel between the
//! two stage columns, metal 2 (or metal 4) stubs from the stages' inner edges, and the
//! bumps and jogs that make every route of a kind equally long.
//!
//! Every stage brings both outputs to its inner edge on metal 4 over its own body: outp
//! crosses the stage low (below the MIM), outn climbs its own edge and takes a hairpin
//! sized so that the two exits carry the same length plus exit height. After that a route
//! only ever moves away from its exit, so two routes differ only by their bus positions
//! and their destination tracks, which the bumps and jogs make up.

use super::geom::{pt, Nm, Point, Rect, Wire};
use super::TileError;
use crate::kit::{Layer, MET2, MET3, MET4};

/// Route kinds whose members must be equally long.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Kind {
    Main,
    Forward,
}

impl Kind {
    pub fn name(&self) -> &'static str {
        match self {
            Kind::Main => "main",
            Kind::Forward => "forward",
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Side {
    Left,
    Right,
}

/// One stage seen from the channel: its column, its row and the channel's half width.
#[derive(Debug, Clone, Copy)]
pub struct StageFrame {
    pub side: Side,
    pub top: bool,
    pub half_channel: Nm,
    /// half the gap between the two rows' vss edges
    pub half_gap: Nm,
    pub width: Nm,
}

impl StageFrame {
    /// A point `inward` from the stage's inner edge at the stage's own height `level`.
    pub fn at(&self, inward: Nm, level: Nm) -> Point {
        let x = match self.side {
            Side::Left => -self.half_channel - inward,
            Side::Right => self.half_channel + inward,
        };
        let y = self.half_gap + level;
        pt(x, if self.top { y } else { -y })
    }

    pub fn edge(&self) -> Nm {
        match self.side {
            Side::Left => -self.half_channel,
            Side::Right => self.half_channel,
        }
    }
}

/// The stage leaf's heights and the exits' geometry, nm in the stage's own frame
/// (levels from its vss edge, `inward` from its inner edge, where outn is).
#[derive(Debug, Clone, Copy)]
pub struct StageLevels {
    pub width: Nm,
    pub out: Nm,
    pub inp: Nm,
    pub inn: Nm,
    pub fp: Nm,
    pub fn_: Nm,
}

/// Fixed parts of the exits. The via on outp sits 0.75 um from the outer edge, on the
/// leaf's metal 3 stub that runs 1.85 um in to the outp trunk; the one on outn 0.75 um from
/// the inner edge. Metal 4 is free below 3.46 um and above 7.14 um across the stage, and
/// within 1.58 um of either side at every height (the MIM and its straps lie between).
#[derive(Debug, Clone, Copy)]
pub struct ExitRules {
    pub via_from_edge: Nm,
    pub p_level: Nm,
    pub n_level: Nm,
    pub stack_inward: Nm,
    pub input_stack_inward: Nm,
    pub hairpin_low: Nm,
    pub hairpin_high: Nm,
}

pub const EXITS: ExitRules = ExitRules {
    via_from_edge: 750,
    p_level: 2600,
    n_level: 8400,
    stack_inward: 780,
    input_stack_inward: 580,
    hairpin_low: 7350,
    hairpin_high: 8050,
};

/// Wire widths (nm)
pub const STUB_WIDTH: Nm = 260;
pub const BUS_WIDTH: Nm = 300;
pub const M4_WIDTH: Nm = 300;
/// Pitch of the bus slots. A bump may reach `BUMP_MAX` toward the next bus to the right
/// and a jog `JOG_MAX` either way, and the metal 3 rules still hold between neighbours.
pub const BUS_PITCH: Nm = 2400;
pub const BUMP_MIN: Nm = 600;
pub const BUMP_MAX: Nm = 1100;
pub const JOG_MAX: Nm = 600;
/// Leg spacing in a bump, and the clearance of a leg from a tap's via
pub const LEG_PITCH: Nm = 600;
pub const LEG_FROM_TAP: Nm = 700;

/// The specification's nets p0..p7: phase k x 45 degrees. Net k of stage s is outp for
/// k = s and outn for k = s + 4.
pub fn phase_deg(net: usize) -> f64 {
    net as f64 * 45.0
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Pin {
    Inp,
    Inn,
    Fp,
    Fn,
}

/// A connection: net `net` from stage `from` to `pin` of stage `to`.
#[derive(Debug, Clone, Copy)]
pub struct Connection {
    pub net: usize,
    pub kind: Kind,
    pub from: usize,
    pub to: usize,
    pub pin: Pin,
}

/// The ring's connections (cells/mpro4.spice): stage s+1's main pair and stage s+2's
/// forward pair take stage s, with p and n swapped where the path wraps past stage 3.
pub fn connections() -> Vec<Connection> {
    let mut out = Vec::new();
    for s in 0..4 {
        for (kind, step) in [(Kind::Main, 1), (Kind::Forward, 2)] {
            let to = (s + step) % 4;
            let inverted = s + step >= 4;
            for positive in [true, false] {
                let net = if positive { s } else { s + 4 };
                let drives_plus = positive != inverted;
                let pin = match (kind, drives_plus) {
                    (Kind::Main, true) => Pin::Inp,
                    (Kind::Main, false) => Pin::Inn,
                    (Kind::Forward, true) => Pin::Fp,
                    (Kind::Forward, false) => Pin::Fn,
                };
                out.push(Connection { net, kind, from: s, to, pin });
            }
        }
    }
    out
}

/// How a net's bus is bent: a jog at each destination tap and bumps in the segment
/// before it.
#[derive(Debug, Clone, Copy, Default, PartialEq)]
pub struct Shape {
    pub jog: [Nm; 2],
    pub bumps: [(usize, Nm); 2],
}

#[derive(Debug, Clone)]
pub struct Route {
    pub net: usize,
    pub kind: Kind,
    pub wires: Vec<Wire>,
    /// where the route reaches its destination stage's track
    pub end: Point,
}

impl Route {
    pub fn length(&self) -> Nm {
        self.wires.iter().map(Wire::length).sum()
    }
}

#[derive(Debug, Clone)]
pub struct Via {
    pub cell: &'static str,
    pub at: Point,
}

#[derive(Debug, Clone)]
pub struct PhaseLayout {
    pub routes: Vec<Route>,
    pub vias: Vec<Via>,
    pub pads: Vec<(usize, Rect)>,
    pub m4_levels: Vec<(Side, bool, Nm)>,
}

pub struct Channel {
    pub frames: [StageFrame; 4],
    pub levels: StageLevels,
    /// bus order, left to right
    pub order: [usize; 8],
}

fn level_of(levels: &StageLevels, pin: Pin) -> Nm {
    match pin {
        Pin::Inp => levels.inp,
        Pin::Inn => levels.inn,
        Pin::Fp => levels.fp,
        Pin::Fn => levels.fn_,
    }
}

fn exit_level(net: usize) -> Nm {
    if net < 4 {
        EXITS.p_level
    } else {
        EXITS.n_level
    }
}

/// Pin pad on metal 4 for each net, over its own stage (centre in the stage's frame).
pub const PAD_SIDE: Nm = 1200;

impl Channel {
    pub fn bus_positions(&self) -> [Nm; 8] {
        let mut x = [0; 8];
        for (slot, net) in self.order.iter().enumerate() {
            x[*net] = (slot as Nm * 2 - 7) * BUS_PITCH / 2;
        }
        x
    }

    /// Which stubs go on metal 4: at a height where a left stub and a right stub would
    /// overlap (with room for jogs), the right one.
    fn m4_stubs(&self, bus: &[Nm; 8]) -> Vec<(Side, bool, Nm)> {
        let mut ends: Vec<(Side, bool, Nm, Nm)> = Vec::new();
        for s in 0..4 {
            let f = self.frames[s];
            for net in [s, s + 4] {
                ends.push((f.side, f.top, exit_level(net), bus[net]));
            }
        }
        for c in connections() {
            let f = self.frames[c.to];
            ends.push((f.side, f.top, level_of(&self.levels, c.pin), bus[c.net]));
        }
        let edge = self.frames[0].half_channel;
        let span = |side: Side, x: Nm| if side == Side::Left { (-edge, x) } else { (x, edge) };
        let overlap = |a: (Nm, Nm), b: (Nm, Nm)| a.1.min(b.1) - a.0.max(b.0);
        let find = |side: Side, top: bool, level: Nm| {
            ends.iter().find(|e| e.0 == side && e.1 == top && e.2 == level).map(|e| span(side, e.3))
        };

        // a left and a right stub that would meet at one height: the right one
        let mut m4 = Vec::new();
        for (side, top, level, x_left) in &ends {
            if *side != Side::Left {
                continue;
            }
            for (side_r, top_r, level_r, x_right) in &ends {
                if *side_r == Side::Right && top == top_r && level == level_r && *x_right < *x_left + 1400 {
                    m4.push((Side::Right, *top, *level));
                }
            }
        }

        // A stage's two inputs of one pair sit on tracks 0.42 um apart, so their stubs
        // would run side by side, p beside n, for as long as they overlap. The longer one
        // goes up to metal 4 where no metal 4 stub runs within 0.8 um of its height.
        let fits = |m4: &Vec<(Side, bool, Nm)>, side: Side, top: bool, level: Nm| {
            let mine = find(side, top, level).expect("a stub at every input height");
            m4.iter().all(|(s, t, l)| {
                *t != top || (*l - level).abs() >= 800 || find(*s, *t, *l).is_none_or(|other| overlap(mine, other) <= 0)
            })
        };
        for f in self.frames {
            for (a, b) in [(self.levels.inp, self.levels.inn), (self.levels.fp, self.levels.fn_)] {
                if m4.contains(&(f.side, f.top, a)) || m4.contains(&(f.side, f.top, b)) {
                    continue;
                }
                let (sa, sb) = match (find(f.side, f.top, a), find(f.side, f.top, b)) {
                    (Some(sa), Some(sb)) => (sa, sb),
                    _ => continue,
                };
                if overlap(sa, sb) <= 1000 {
                    continue;
                }
                let (first, second) = if sa.1 - sa.0 >= sb.1 - sb.0 { (a, b) } else { (b, a) };
                for level in [first, second] {
                    if fits(&m4, f.side, f.top, level) {
                        m4.push((f.side, f.top, level));
                        break;
                    }
                }
            }
        }
        m4
    }

    pub fn draw(&self, shapes: &[Shape; 8]) -> Result<PhaseLayout, TileError> {
        let bus = self.bus_positions();
        let m4 = self.m4_stubs(&bus);
        let on_m4 = |side: Side, top: bool, level: Nm| m4.contains(&(side, top, level));
        let w = self.levels.width;
        let mut vias = Vec::new();
        let mut pads = Vec::new();
        let mut routes = Vec::new();

        for s in 0..4 {
            let f = self.frames[s];
            for net in [s, s + 4] {
                let positive = net < 4;
                let exit_on_m4 = on_m4(f.side, f.top, exit_level(net));

                // local exit over the stage on metal 4, to a point 0.75 um or so inside
                // its inner edge, then on metal 4 or down a stack to metal 2
                let (start, stack, local) = if positive {
                    let start = f.at(w - EXITS.via_from_edge, self.levels.out);
                    let corner = f.at(w - EXITS.via_from_edge, EXITS.p_level);
                    let stack = f.at(EXITS.stack_inward, EXITS.p_level);
                    pads.push((net, Rect::centred(f.at(w / 2, EXITS.p_level), PAD_SIDE, PAD_SIDE)));
                    (start, stack, vec![start, corner, stack])
                } else {
                    let inward = EXITS.via_from_edge;
                    let depth = hairpin_depth(&self.levels);
                    let start = f.at(inward, self.levels.out);
                    let stack = f.at(inward, EXITS.n_level);
                    let hairpin = vec![
                        start,
                        f.at(inward, EXITS.hairpin_low),
                        f.at(inward + depth, EXITS.hairpin_low),
                        f.at(inward + depth, EXITS.hairpin_high),
                        f.at(inward, EXITS.hairpin_high),
                        stack,
                    ];
                    let pad_centre = f.at(inward, self.levels.out + 800);
                    pads.push((net, Rect::centred(pad_centre, PAD_SIDE, PAD_SIDE)));
                    (start, stack, hairpin)
                };
                let edge = f.at(0, exit_level(net));
                vias.push(Via { cell: "mpro_via3", at: start });
                let mut exit = vec![Wire::new(MET4, M4_WIDTH, local)];
                if exit_on_m4 {
                    exit.push(Wire::new(MET4, M4_WIDTH, vec![stack, edge]));
                } else {
                    push_stack(&mut vias, stack);
                    exit.push(Wire::new(MET2, STUB_WIDTH, vec![stack, edge]));
                }

                // exit stub to the bus
                let y_exit = edge.y;
                let tap0 = pt(bus[net], y_exit);
                let (layer, width, cell) = stub_metal(exit_on_m4);
                exit.push(Wire::new(layer, width, vec![edge, tap0]));
                vias.push(Via { cell, at: tap0 });

                // the bus, from the exit tap past the main tap to the forward tap
                let mut targets = Vec::new();
                for kind in [Kind::Main, Kind::Forward] {
                    let c = connections().into_iter().find(|c| c.net == net && c.kind == kind).unwrap();
                    targets.push(c);
                }
                let shape = shapes[net];
                let mut x = bus[net];
                let mut y = y_exit;
                let mut so_far: Vec<Wire> = Vec::new();
                for (index, c) in targets.iter().enumerate() {
                    let to = self.frames[c.to];
                    let level = level_of(&self.levels, c.pin);
                    let y_tap = to.at(0, level).y;
                    let (count, depth) = shape.bumps[index];
                    let mut points = vec![pt(x, y)];
                    if count > 0 {
                        let down = y_tap < y;
                        let step = if down { -1 } else { 1 };
                        let span = (y_tap - y).abs();
                        let needed = 2 * LEG_FROM_TAP + (2 * count as Nm - 1) * LEG_PITCH;
                        if needed > span {
                            return Err(TileError(format!(
                                "net p{net}: {count} bumps need {} um of bus, the {} segment has {}",
                                super::geom::um(needed),
                                c.kind.name(),
                                super::geom::um(span)
                            )));
                        }
                        let first = y + step * (span - (2 * count as Nm - 1) * LEG_PITCH) / 2;
                        let first = first - first.rem_euclid(5);
                        for b in 0..count as Nm {
                            let ya = first + step * 2 * b * LEG_PITCH;
                            let yb = ya + step * LEG_PITCH;
                            points.extend([pt(x, ya), pt(x + depth, ya), pt(x + depth, yb), pt(x, yb)]);
                        }
                    }
                    points.push(pt(x, y_tap));
                    let jog = shape.jog[index];
                    if jog != 0 {
                        points.push(pt(x + jog, y_tap));
                    }
                    x += jog;
                    y = y_tap;
                    so_far.push(Wire::new(MET3, BUS_WIDTH, points));

                    // destination stub
                    let stub_m4 = on_m4(to.side, to.top, level);
                    let (layer, width, cell) = stub_metal(stub_m4);
                    let tap = pt(x, y_tap);
                    vias.push(Via { cell, at: tap });
                    let mut wires = exit.clone();
                    wires.extend(so_far.iter().cloned());
                    let end = if stub_m4 {
                        let stack = to.at(EXITS.input_stack_inward, level);
                        push_stack(&mut vias, stack);
                        wires.push(Wire::new(layer, width, vec![tap, stack]));
                        stack
                    } else {
                        let edge = to.at(0, level);
                        wires.push(Wire::new(layer, width, vec![tap, edge]));
                        edge
                    };
                    routes.push(Route { net, kind: c.kind, wires, end });
                }
            }
        }
        Ok(PhaseLayout { routes, vias, pads, m4_levels: m4 })
    }

    /// Bumps and jogs that bring every route up to the longest of its kind: mains first,
    /// then forwards, whose routes run through the main segment.
    pub fn equalize(&self) -> Result<PhaseLayout, TileError> {
        let mut shapes = [Shape::default(); 8];
        for (index, kind) in [Kind::Main, Kind::Forward].into_iter().enumerate() {
            let layout = self.draw(&shapes)?;
            let lengths: Vec<(usize, Nm, Point)> =
                layout.routes.iter().filter(|r| r.kind == kind).map(|r| (r.net, r.length(), r.end)).collect();
            let target = lengths.iter().map(|l| l.1).max().unwrap_or(0);
            for (net, length, end) in lengths {
                let extra = target - length;
                if extra == 0 {
                    continue;
                }
                // a jog adds twice its size when it steps away from the destination's edge
                let away = if end.x > 0 { -1 } else { 1 };
                let (count, depth, jog) = split(extra);
                shapes[net].bumps[index] = (count, depth);
                shapes[net].jog[index] = away * jog;
            }
        }
        self.draw(&shapes)
    }
}

/// vias from metal 4 down to metal 2 at one point
fn push_stack(vias: &mut Vec<Via>, at: Point) {
    vias.push(Via { cell: "mpro_via3", at });
    vias.push(Via { cell: "mpro_via2", at });
}

fn stub_metal(on_m4: bool) -> (Layer, Nm, &'static str) {
    if on_m4 {
        (MET4, M4_WIDTH, "mpro_via3")
    } else {
        (MET2, STUB_WIDTH, "mpro_via2")
    }
}

/// Extra length as bumps (count, depth) and a jog, all on the 5 nm grid: a bump adds
/// twice its depth, a jog twice its size.
pub fn split(extra: Nm) -> (usize, Nm, Nm) {
    if extra < 2 * BUMP_MIN {
        return (0, 0, round_grid(extra / 2));
    }
    let mut count = ((extra as f64) / (2.0 * BUMP_MAX as f64)).ceil() as usize;
    let mut depth = extra / (2 * count as Nm);
    if depth < BUMP_MIN {
        count -= 1;
        depth = BUMP_MAX;
    }
    let depth = round_grid(depth);
    let rest = extra - 2 * depth * count as Nm;
    (count, depth, round_grid(rest / 2))
}

fn round_grid(value: Nm) -> Nm {
    (value as f64 / 5.0).round() as Nm * 5
}

/// outn's hairpin depth: the n exit's length plus its exit height equals the p exit's.
pub fn hairpin_depth(levels: &StageLevels) -> Nm {
    let p = (levels.out - EXITS.p_level).abs()
        + (levels.width - EXITS.via_from_edge - EXITS.stack_inward)
        + EXITS.stack_inward;
    let n_straight = (EXITS.n_level - levels.out) + EXITS.via_from_edge;
    let depth = (p + EXITS.p_level - EXITS.n_level - n_straight) / 2;
    round_grid(depth)
}

/// Spread of route lengths of one kind, as (shortest, longest) in nm.
pub fn spread(routes: &[Route], kind: Kind) -> Option<(Nm, Nm)> {
    let lengths: Vec<Nm> = routes.iter().filter(|r| r.kind == kind).map(Route::length).collect();
    Some((*lengths.iter().min()?, *lengths.iter().max()?))
}

/// The tiler refuses to write when two routes of one kind differ by more than 1 %.
pub fn check_equal(lengths: &[(String, Nm)], kind: &str) -> Result<(), TileError> {
    let (shortest, longest) = match (lengths.iter().min_by_key(|l| l.1), lengths.iter().max_by_key(|l| l.1)) {
        (Some(a), Some(b)) => (a, b),
        _ => return Err(TileError(format!("no {kind} routes"))),
    };
    if shortest.1 <= 0 {
        return Err(TileError(format!("{kind} route {} has no length", shortest.0)));
    }
    if (longest.1 - shortest.1) as f64 > 0.01 * shortest.1 as f64 {
        return Err(TileError(format!(
            "{kind} routes differ by more than 1 %: {} is {:.3} um, {} is {:.3} um",
            longest.0,
            super::geom::um(longest.1),
            shortest.0,
            super::geom::um(shortest.1)
        )));
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn lengths(values: &[Nm]) -> Vec<(String, Nm)> {
        values.iter().enumerate().map(|(k, v)| (format!("main_p{k}"), *v)).collect()
    }

    #[test]
    fn equal_routes_pass() {
        assert!(check_equal(&lengths(&[33_750; 8]), "main").is_ok());
    }

    // 1 % of 30 um is 300 nm: 300 nm longer or shorter passes, 330 nm fails, wherever
    // the odd route sits
    #[test]
    fn one_route_past_one_percent_fails_in_every_position() {
        for position in 0..8 {
            for (odd, ok) in [(30_300, true), (30_330, false), (29_700, true), (29_670, false)] {
                let mut values = [30_000; 8];
                values[position] = odd;
                let result = check_equal(&lengths(&values), "main");
                let shortest = values.iter().min().unwrap();
                let longest = values.iter().max().unwrap();
                let inside = (longest - shortest) as f64 <= 0.01 * *shortest as f64;
                assert_eq!(result.is_ok(), inside, "odd {odd} at {position}: {result:?}");
                if odd > 30_000 {
                    assert_eq!(result.is_ok(), ok, "odd {odd} at {position}");
                }
                if !inside {
                    let message = result.unwrap_err().0;
                    assert!(message.contains(&format!("main_p{position}")), "{message}");
                }
            }
        }
    }

    #[test]
    fn no_routes_or_a_zero_route_fail() {
        assert!(check_equal(&[], "forward").is_err());
        let mut values = lengths(&[30_000; 8]);
        values[3].1 = 0;
        assert!(check_equal(&values, "forward").is_err());
    }

    #[test]
    fn split_makes_up_the_extra_length_on_the_grid() {
        for extra in [10, 420, 1_195, 1_200, 2_300, 2_400, 4_410, 6_420, 10_400] {
            let (count, depth, jog) = split(extra);
            assert!(count == 0 || (BUMP_MIN..=BUMP_MAX).contains(&depth), "{extra}: {count} x {depth}");
            assert!(jog.abs() <= JOG_MAX, "{extra}: jog {jog}");
            assert_eq!(depth % 5, 0);
            assert_eq!(jog % 5, 0);
            let made = 2 * depth * count as Nm + 2 * jog;
            assert!((made - extra).abs() <= 10, "{extra}: made {made}");
        }
    }

    #[test]
    fn ring_connections_follow_the_netlist() {
        let c = connections();
        assert_eq!(c.len(), 16);
        let find = |net: usize, kind: Kind| c.iter().find(|c| c.net == net && c.kind == kind).unwrap();
        // X0 vdd vss p7 p3 p6 p2 ..., X1 vdd vss p0 p4 p7 p3 ..., X2 p1 p5 p0 p4, X3 p2 p6 p1 p5
        assert_eq!((find(7, Kind::Main).to, find(7, Kind::Main).pin), (0, Pin::Inp));
        assert_eq!((find(3, Kind::Main).to, find(3, Kind::Main).pin), (0, Pin::Inn));
        assert_eq!((find(6, Kind::Forward).to, find(6, Kind::Forward).pin), (0, Pin::Fp));
        assert_eq!((find(2, Kind::Forward).to, find(2, Kind::Forward).pin), (0, Pin::Fn));
        assert_eq!((find(0, Kind::Main).to, find(0, Kind::Main).pin), (1, Pin::Inp));
        assert_eq!((find(7, Kind::Forward).to, find(7, Kind::Forward).pin), (1, Pin::Fp));
        assert_eq!((find(3, Kind::Forward).to, find(3, Kind::Forward).pin), (1, Pin::Fn));
        assert_eq!((find(0, Kind::Forward).to, find(0, Kind::Forward).pin), (2, Pin::Fp));
        assert_eq!((find(5, Kind::Forward).to, find(5, Kind::Forward).pin), (3, Pin::Fn));
    }

    fn channel() -> Channel {
        let frame = |side, top| StageFrame { side, top, half_channel: 10_000, half_gap: 200, width: 9_980 };
        Channel {
            frames: [frame(Side::Left, true), frame(Side::Right, true), frame(Side::Right, false), frame(Side::Left, false)],
            levels: StageLevels { width: 9_980, out: 5_300, inp: 1_220, inn: 800, fp: 9_800, fn_: 9_380 },
            order: [6, 7, 2, 3, 1, 0, 5, 4],
        }
    }

    #[test]
    fn equalized_routes_are_within_one_percent() {
        let layout = channel().equalize().unwrap();
        for kind in [Kind::Main, Kind::Forward] {
            let (least, most) = spread(&layout.routes, kind).unwrap();
            assert!((most - least) as f64 <= 0.01 * least as f64, "{kind:?} {least} {most}");
        }
        // unbent, the routes of a kind differ by far more than 1 %
        let plain = channel().draw(&[Shape::default(); 8]).unwrap();
        let (least, most) = spread(&plain.routes, Kind::Main).unwrap();
        assert!((most - least) as f64 > 0.05 * least as f64);
    }

    #[test]
    fn no_bus_sits_beside_its_complement() {
        let order = channel().order;
        for pair in order.windows(2) {
            assert_ne!((pair[0] + 4) % 8, pair[1], "{order:?}");
        }
    }

    #[test]
    fn exits_carry_equal_length_plus_height() {
        let levels = channel().levels;
        let depth = hairpin_depth(&levels);
        let p = (levels.out - EXITS.p_level) + (levels.width - EXITS.via_from_edge - EXITS.stack_inward) + EXITS.stack_inward;
        let n = (EXITS.n_level - levels.out) + 2 * depth + EXITS.via_from_edge;
        assert!((p + EXITS.p_level - n - EXITS.n_level).abs() <= 10, "p {p} n {n}");
        assert!(depth >= BUMP_MIN);
    }
}
