use geom::{fail, Cell, Direction, Point, PortUse, Rect, Result, Shape};

use crate::island::{island, Island};
use crate::mos::{self, Column, Kind, Placed};
use crate::schematic::{Device, Schematic};
use crate::template::{up5, Rules, Template};
use crate::{expect_kind, inverter, strip_x, Ctx};

fn poly(c: &mut Cell, r: Rect) {
    c.rect("GatPoly.drawing", r);
}

/// A contact on GatPoly with its lower left corner at (x, y), in a pad of Cnt_d around it.
fn poly_contact(c: &mut Cell, t: &Template, x: i64, y: i64) -> (Rect, Rect) {
    let r = &t.rules;
    let cont = Rect::new(x, y, x + r.cnt, y + r.cnt);
    let pad = cont.grown(r.poly_enc_cnt);
    c.rect("Cont.drawing", cont);
    poly(c, pad);
    (cont, pad)
}

/// Redraw one rectangle of Activ.
fn reshape(c: &mut Cell, from: Rect, to: Rect) -> Result<()> {
    match c.shapes.iter_mut().find(|(layer, shape)| layer == "Activ.drawing" && *shape == Shape::Rect(from)) {
        Some((_, shape)) => {
            *shape = Shape::Rect(to);
            Ok(())
        }
        None => fail!("{}: no Activ at ({}, {}; {}, {}) nm to redraw", c.name, from.x0, from.y0, from.x1, from.y1),
    }
}

/// Redraw the Activ of a chain of top-aligned PMOS that share columns, left to right: beside a
/// narrower neighbour a device's Activ ends Gat_d short of that neighbour's gate, which still covers
/// the shared column, since Gat_d is less than Cnt_f; it keeps Act_c beyond its own gate.
fn step_chain(c: &mut Cell, r: &Rules, chain: &[&Placed]) -> Result<()> {
    for (i, device) in chain.iter().enumerate() {
        let mut activ = device.activ;
        if let Some(left) = i.checked_sub(1).map(|j| chain[j]) {
            if left.activ.y0 > activ.y0 {
                activ.x0 = left.gates.last().unwrap().x1 + r.poly_to_activ;
            }
        }
        if let Some(right) = chain.get(i + 1) {
            if right.activ.y0 > activ.y0 {
                activ.x1 = right.gates[0].x0 - r.poly_to_activ;
            }
        }
        let gates = (device.gates[0].x0, device.gates.last().unwrap().x1);
        if gates.0 - activ.x0 < r.act_extension || activ.x1 - gates.1 < r.act_extension {
            return fail!("{}: no room for a step in the PMOS Activ at x = {} nm", c.name, device.activ.x0);
        }
        if activ != device.activ {
            reshape(c, device.activ, activ)?;
        }
    }
    Ok(())
}

fn m1(col: &Column) -> Rect {
    col.m1.expect("a column placed with a contact window has Metal1")
}

fn to_vss(c: &mut Cell, col: &Column) {
    let m = m1(col);
    c.metal("VSS", "Metal1", Rect::new(m.x0, 0, m.x1, m.y1));
}

fn to_vddh(c: &mut Cell, t: &Template, col: &Column) {
    let m = m1(col);
    c.metal("VDDH", "Metal1", Rect::new(m.x0, m.y0, m.x1, t.h));
}

fn new_cell(name: &str, t: &Template, signals: &[(&str, Direction)]) -> Cell {
    let mut c = Cell::new(name, t.site, t.h);
    for (net, direction) in signals {
        c.port(net, *direction, PortUse::Signal);
    }
    c.port("VDDH", Direction::Inout, PortUse::Power);
    c.port("VDDL", Direction::Inout, PortUse::Power);
    c.port("VSS", Direction::Inout, PortUse::Ground);
    c
}

/// Width from the rightmost Activ, the frame with the island column, and the VDDL pin strip on its
/// track across the whole cell.
fn finish(c: &mut Cell, t: &Template, right: i64, column: (i64, i64), hole: Option<Rect>, notch: Option<Rect>) -> Result<()> {
    let least = right.max(column.1 + t.remnant);
    c.width = (least + t.site - 1) / t.site * t.site;
    c.metal("VDDL", "Metal1", Rect::new(0, t.vddl.0, c.width, t.vddl.1));
    c.label("VDDL", "Metal1", Point::new(c.width / 2, (t.vddl.0 + t.vddl.1) / 2))?;
    t.frame_with(c, Some(column), hole, notch)
}

fn nmos_finger(name: &str, t: &Template, dev: &Device) -> Result<(i64, i64)> {
    let finger = dev.w / dev.ng.max(1);
    let y0 = t.nactiv_y0;
    let least = t.keepout.1 + t.rules.cnt + t.rules.act_enc_cnt - y0;
    if finger < least || y0 + finger > t.nactiv_y1 {
        return fail!(
            "{name}: X{} has fingers of {finger} nm; the row draws NMOS fingers from {least} to {} nm",
            dev.name,
            t.nactiv_y1 - y0
        );
    }
    Ok((y0, y0 + finger))
}

/// The input stage, thin oxide: in_n in the island column's left margin and in_p in the VDDL island,
/// both in one ThickGateOx hole; A on poly from in_n's gate under the island's Activ to in_p's gate,
/// the inverter's output on Metal1 over the VDDL strap.
struct Input {
    island: Island,
    /// A's poly under the island's Activ, ending at in_p's gate
    lower: Rect,
    /// The output's Metal1 from in_n's drain to in_p's drain
    a_n: Rect,
    hole: Rect,
    pin: Rect,
    /// Metal1 of in_n's source and drain columns
    source: Rect,
    drain: Rect,
}

fn input(c: &mut Cell, t: &Template, s: &Schematic, out: &str) -> Result<Input> {
    let r = &t.rules;
    let name = c.name.clone();
    let (in_n, in_p) = (s.device("in_n")?, s.device("in_p")?);
    expect_kind(&name, in_n, Kind::LvNmos)?;
    expect_kind(&name, in_p, Kind::LvPmos)?;
    if in_n.ng != 1 {
        return fail!("{name}: Xin_n has {} fingers; the input stage draws one", in_n.ng);
    }

    // in_n above the VDDL band, its left edge TGO_b inside a hole that leaves TGO_f of ThickGateOx
    // to the cell's oxide edge, so that a neighbour's hole, mirrored, still keeps TGO_f from it
    let hole_x0 = r.tgo_width - t.tgo_overhang;
    let n_y0 = t.keepout.1 - r.act_enc_cnt;
    let window = Some((t.keepout.1, n_y0 + in_n.w));
    if n_y0 + in_n.w > t.nactiv_y1 {
        return fail!("{name}: Xin_n w = {} nm reaches above the row's N+ Activ at y = {} nm", in_n.w, t.nactiv_y1);
    }
    let n = mos::place(c, r, in_n, hole_x0 + r.tgo_to_activ, n_y0, &[window, window], &["VSS", out])?;
    let x0 = t.remnant + t.nw_b1;
    if n.activ.x1 + r.nwell_to_lv_nactiv > x0 {
        return fail!("{name}: Xin_n ends at x = {} nm, closer than NW_d to the island at {x0} nm", n.activ.x1);
    }
    let isl = island(c, t, in_p, x0, out)?;

    // VSS jumper: no Metal1 crosses the VDDL band and the neighbour row's ThickGateOx keeps thin
    // Activ away from the VSS edge, so in_n's source reaches the rail on GatPoly under the track
    let jx0 = n.activ.x0 - r.polycnt_to_act.max(r.poly_to_activ + r.poly_enc_cnt) - r.cnt;
    let below = Rect::new(jx0, t.keepout.0 - r.cnt, jx0 + r.cnt, t.keepout.0);
    let above = Rect::new(jx0, t.keepout.1, jx0 + r.cnt, t.keepout.1 + r.cnt);
    c.rect("Cont.drawing", below);
    c.rect("Cont.drawing", above);
    let jumper = Rect::new(below.x0, below.y0, above.x1, above.y1).grown(r.poly_enc_cnt);
    poly(c, jumper);
    let source = m1(&n.columns[0]);
    c.metal("VSS", "Metal1", Rect::new(below.x0 - r.m1_endcap, 0, below.x1 + r.m1_endcap, below.y1));
    c.metal("VSS", "Metal1", Rect::new(above.x0 - r.m1_endcap, above.y0, source.x1, above.y1));

    // A pin: a contact above in_n, on poly to in_n's gate, on a strip over two track crossings
    let g = n.gates[0];
    let track = t.track_near((above.x0 + above.x1) / 2);
    let cont_y = n.activ.y1 + r.polycnt_to_act;
    let (cont, pad) = poly_contact(c, t, track - r.cnt / 2, cont_y);
    if pad.y0 - jumper.y1 < r.poly_space {
        return fail!("{name}: Xin_n is too narrow to part A's gate contact from the VSS jumper");
    }
    poly(c, Rect::new(pad.x0, pad.y0, g.x1, pad.y0 + r.poly_width));
    poly(c, Rect::new(g.x0, g.y1 - r.endcap, g.x1, pad.y0 + r.poly_width));
    let half = t.landing();
    let ys: Vec<i64> = t.pin_track_ys().into_iter().filter(|k| k - half >= cont.y0).collect();
    if ys.len() < 2 {
        return fail!("{name}: fewer than two pin tracks above A's gate contact");
    }
    let (ax0, ax1) = strip_x(t, track, (cont.x0 - r.m1_endcap, cont.x1 + r.m1_endcap));
    let pin = Rect::new(ax0, cont.y0, ax1, ys[1] + half);
    c.metal("A", "Metal1", pin);
    c.label("A", "Metal1", Point::new(track, ys[0]))?;

    // A under in_n's drain and the island's Activ to in_p's gate
    let p = isl.pmos.gates[0];
    let lower_y1 = n.activ.y0.min(isl.pmos.activ.y0).min(isl.tie.y0) - r.poly_to_activ;
    let lower = Rect::new(g.x0, lower_y1 - r.poly_width, p.x1, lower_y1);
    poly(c, lower);
    poly(c, Rect::new(g.x0, lower.y0, g.x1, g.y0 + r.endcap));
    poly(c, Rect::new(p.x0, lower.y0, p.x1, p.y0 + r.endcap));

    // Output: from in_n's drain up over the VDDL strap to in_p's drain
    let (nd, pd) = (m1(&n.columns[1]), m1(&isl.pmos.columns[1]));
    if pin.x1 + r.m1_space > nd.x0 {
        return fail!("{name}: the A pin is closer than M1_b to Xin_n's drain");
    }
    let y0 = isl.strap.y1 + r.m1_space;
    let a_n = Rect::new(nd.x0, y0, pd.x1, y0 + r.m1_width);
    c.metal(out, "Metal1", Rect::new(nd.x0, nd.y0, nd.x1, a_n.y1));
    c.metal(out, "Metal1", a_n);
    c.metal(out, "Metal1", Rect::new(pd.x0, pd.y0, pd.x1, a_n.y1));

    // One hole over both devices
    let island_hole = match isl.hole {
        Some(h) => h,
        None => return fail!("{name}: the island of a thin-oxide in_p has no ThickGateOx hole"),
    };
    let gate_y = (n.activ.y0 - r.tgo_to_gate, n.activ.y1 + r.tgo_to_gate);
    let hole = Rect::new(hole_x0, gate_y.0.min(island_hole.y0), island_hole.x1, gate_y.1.max(island_hole.y1));
    if hole.y0 + t.tgo_overhang < r.tgo_width {
        return fail!("{name}: the ThickGateOx under the hole is narrower than TGO_f");
    }
    Ok(Input { island: isl, lower, a_n, hole, pin, source, drain: nd })
}

struct Devices<'a> {
    m1: &'a Device,
    m2: &'a Device,
    m3: &'a Device,
    m4: &'a Device,
    out_n: &'a Device,
    out_p: &'a Device,
}

fn devices<'a>(name: &str, s: &'a Schematic) -> Result<Devices<'a>> {
    let d = Devices {
        m1: s.device("m1")?,
        m2: s.device("m2")?,
        m3: s.device("m3")?,
        m4: s.device("m4")?,
        out_n: s.device("out_n")?,
        out_p: s.device("out_p")?,
    };
    for (dev, kind) in [(d.m1, Kind::HvPmos), (d.m3, Kind::HvPmos), (d.out_p, Kind::HvPmos), (d.m2, Kind::HvNmos), (d.m4, Kind::HvNmos), (d.out_n, Kind::HvNmos)] {
        expect_kind(name, dev, kind)?;
    }
    if !(1..=MOST_FINGERS).contains(&d.m2.ng) || !(1..=MOST_FINGERS).contains(&d.m4.ng) || d.m1.ng != 1 || d.m3.ng != 1 {
        return fail!("{name}: the generator draws m2 and m4 in one to {MOST_FINGERS} fingers and m1 and m3 in one");
    }
    Ok(d)
}

/// Up to this many fingers a pull-down; the row's NMOS finger window sets their width.
const MOST_FINGERS: i64 = 3;

/// m2 and m4 on one Activ from x, in one to three fingers each, sharing one source column: the first
/// ends on a source and the second starts on it, so a first device with an odd finger count is drawn
/// drain first. A gap moves the second device right, its first column then bare diffusion on the
/// shared source. Where a device has two drains, Metal1 joins them above the VDDL band.
fn pull_downs(c: &mut Cell, t: &Template, d: (&Device, &Device), x: i64, gap: i64, drains: (&str, &str)) -> Result<(Placed, Placed)> {
    let r = &t.rules;
    let name = c.name.clone();
    let (y0, y1) = nmos_finger(&name, t, d.0)?;
    if nmos_finger(&name, t, d.1)? != (y0, y1) {
        return fail!("{name}: X{} and X{} need fingers of one width to share their Activ", d.0.name, d.1.name);
    }
    let windows = (Some((y0, t.keepout.0)), Some((t.keepout.1, y1)));
    let (columns, nets) = alternate(d.0.ng, true, windows, drains.0);
    let first = mos::place(c, r, d.0, x, y0, &columns, &nets)?;
    let (mut columns, nets) = alternate(d.1.ng, false, windows, drains.1);
    columns[0] = None;
    let second = mos::place(c, r, d.1, first.columns.last().unwrap().x0 - r.act_enc_cnt + gap, y0, &columns, &nets)?;
    if second.activ.x0 > first.activ.x1 {
        c.rect("Activ.drawing", Rect::new(first.activ.x1, y0, second.activ.x0, y1));
    }
    for (placed, net) in [(&first, drains.0), (&second, drains.1)] {
        let tops: Vec<Rect> = placed.columns.iter().filter_map(|col| col.m1).filter(|m| m.y0 >= t.keepout.1).collect();
        if tops.len() > 1 {
            let top = tops[0].y1;
            c.metal(net, "Metal1", Rect::new(tops[0].x0, top - r.m1_width, tops.last().unwrap().x1, top));
        }
    }
    Ok((first, second))
}

type Window = Option<(i64, i64)>;

/// Contact windows and nets of a device's columns, sources and drains alternating, from a source at
/// the left or ending on one at the right.
fn alternate<'a>(fingers: i64, source_last: bool, windows: (Window, Window), drain: &'a str) -> (Vec<Window>, Vec<&'a str>) {
    (0..=fingers)
        .map(|k| {
            let source = if source_last { (fingers - k) % 2 == 0 } else { k % 2 == 0 };
            if source { (windows.0, "VSS") } else { (windows.1, drain) }
        })
        .unzip()
}

/// The drain column of the first pull-down next to the shared source, over which its PMOS stands.
fn inner_drain(first: &Placed) -> &Column {
    &first.columns[first.columns.len() - 2]
}

/// The output inverter at x, drawn as hv_inv_x1's devices; its NMOS's source column is shared with
/// the Activ before it when `shared`.
fn output(c: &mut Cell, t: &Template, d: &Devices, x: i64, shared: bool) -> Result<(Placed, Placed)> {
    nmos_finger(&c.name.clone(), t, d.out_n)?;
    let inv = inverter(c, t, d.out_n, d.out_p, x, "Y", shared)?;
    c.label("Y", "Metal1", Point::new(inv.track, t.pin_track_ys()[1]))?;
    Ok((inv.n, inv.p))
}

/// The keeper pair: two sg13_hv_nmos that pull the latch nodes down, each gated by the other.
struct Keepers {
    activ: Rect,
    /// GatPoly of the net that arrives below the Activ, from the keeper it gates to its drain's contact
    line: Rect,
    /// Metal1 of the net that arrives above the Activ, from its drain to its gate's contact
    metal: Rect,
    /// pSD is cut from the band's lower edge up to here over the Activ
    notch: Rect,
}

/// The keepers on one Activ in the PWell between the VDDL island and the band strip above it, at the
/// top of the N+ window there: drain on `above`, gate on `below`, VSS, gate on `above`, drain on
/// `below`. The net `below` arrives on GatPoly at poly_y, under the Activ, and `above` on Metal1
/// over it. VSS rises from in_n's source between the A pin and in_n's drain and runs under
/// the Activ. The Activ stands NW_d1 left of `column_end`, or right of `x_least` where that is further.
fn keepers(c: &mut Cell, t: &Template, s: &Schematic, inp: &Input, x_least: i64, column_end: i64, poly_y: i64, nets: (&str, &str)) -> Result<Keepers> {
    let r = &t.rules;
    let name = c.name.clone();
    let (below, above) = nets;
    let pair = [s.device("k1")?, s.device("k2")?];
    for dev in pair {
        expect_kind(&name, dev, Kind::HvNmos)?;
        if dev.ng != 1 || dev.nets.len() < 3 || !dev.nets[2].eq_ignore_ascii_case("VSS") {
            return fail!("{name}: X{} must be one finger with its source on VSS", dev.name);
        }
    }
    let gated = |net: &str| pair.iter().copied().find(|d| d.nets[1].eq_ignore_ascii_case(net) && !d.nets[0].eq_ignore_ascii_case(net));
    let (Some(first), Some(second)) = (gated(below), gated(above)) else {
        return fail!("{name}: Xk1 and Xk2 must each pull one of {below} and {above} down, gated by the other");
    };
    if first.w != second.w {
        return fail!("{name}: Xk1 and Xk2 need one width to share their Activ");
    }

    // At the top of the window, NW_d1 under the band strip
    let y1 = t.h - t.e_nw - r.nwell_to_nactiv;
    let y0 = y1 - first.w;
    if y0 - inp.island.nwell.y1 < r.nwell_to_nactiv {
        return fail!("{name}: the keepers, {} nm wide, come closer than NW_d1 to the island", first.w);
    }
    if y0 - r.endcap - (poly_y + r.poly_width) < r.poly_space {
        return fail!("{name}: the keepers, {} nm wide, leave no room for {below}'s GatPoly under them", first.w);
    }
    let pitch = |l: i64| r.cnt + 2 * r.cnt_to_gate + l;
    let length = 2 * r.act_enc_cnt + r.cnt + pitch(first.l) + pitch(second.l);
    let x = up5(x_least.max(column_end - r.nwell_to_nactiv - length));
    let window = Some((y0, y1));
    let left = mos::place(c, r, first, x, y0, &[window, window], &[above, "VSS"])?;
    let right = mos::place(c, r, second, left.columns[1].x0 - r.act_enc_cnt, y0, &[None, window], &["VSS", below])?;
    let activ = Rect::new(left.activ.x0, y0, right.activ.x1, y1);

    // VSS from in_n's source, under the Activ to the shared column
    let strip = (inp.pin.x1 + r.m1_space, inp.drain.x0 - r.m1_space);
    if strip.1 - strip.0 < r.m1_width {
        return fail!("{name}: no room for VSS between the A pin and Xin_n's drain");
    }
    let vss = m1(&left.columns[1]);
    let v0 = inp.pin.y1.max(inp.a_n.y1) + r.m1_space;
    let v1 = v0 + r.m1_width;
    if v1 + r.m1_space > vss.y0 {
        return fail!("{name}: no room for VSS under the keepers");
    }
    c.metal("VSS", "Metal1", Rect::new(strip.0, inp.source.y0, strip.1, v1));
    c.metal("VSS", "Metal1", Rect::new(strip.0, v0, vss.x1, v1));
    c.metal("VSS", "Metal1", Rect::new(vss.x0, v0, vss.x1, vss.y1));

    // The metal net: a contact above its gate, Metal1 back over the first keeper to its drain
    let g = right.gates[0];
    let (cont, _) = poly_contact(c, t, ((g.x0 + g.x1) / 2 - r.cnt / 2) / 5 * 5, y1 + r.polycnt_to_act);
    let drain = m1(&left.columns[0]);
    c.metal(above, "Metal1", Rect::new(drain.x0, drain.y0, drain.x1, cont.y1));
    let wire = Rect::new(drain.x0, cont.y0, cont.x1 + r.m1_endcap, cont.y1);
    c.metal(above, "Metal1", wire);

    // The poly net: its line under the Activ, a contact past the second gate up to that keeper's drain
    let (pc, pad) = poly_contact(c, t, g.x1 + r.poly_space + r.poly_enc_cnt, poly_y + r.poly_enc_cnt);
    if pad.y1 + r.poly_to_activ > y0 {
        return fail!("{name}: {below}'s contact reaches the keepers' Activ");
    }
    let line = Rect::new(left.gates[0].x0, poly_y, pad.x1, poly_y + r.poly_width);
    poly(c, line);
    poly(c, Rect::new(left.gates[0].x0, poly_y, left.gates[0].x1, left.gates[0].y0 + r.endcap));
    let dp = m1(&right.columns[1]);
    c.metal(below, "Metal1", Rect::new(dp.x0, pc.y0, dp.x1, dp.y1));
    c.metal(below, "Metal1", Rect::new(dp.x0.min(pc.x0 - r.m1_endcap), pc.y0, dp.x1.max(pc.x1 + r.m1_endcap), pc.y1));

    let margin = r.psd_to_nactiv.max(r.psd_to_hv_ngate);
    let notch = Rect::new(activ.x0 - r.psd_to_nactiv, t.psd.0, activ.x1 + r.psd_to_nactiv, y1 + margin);
    Ok(Keepers { activ, line, metal: wire, notch })
}

/// ls_lh_cc_x1: m4, m2 and the output NMOS on one Activ; m3 and m1 above, their drains over m4's
/// and m2's, so that Q and Q_N rise straight. A_N reaches m4's gates on poly at the Activ's edge, A
/// crosses over it to m2's; Q_N joins m3's gate and the output gates on poly under Q's strip, and Q
/// reaches m1's gate on Metal1 over m3's.
pub fn ls_lh_cc_x1(ctx: &Ctx) -> Result<Cell> {
    let (t, r) = (&ctx.tpl, &ctx.tpl.rules);
    let name = "ls_lh_cc_x1";
    let s = ctx.schematic(name)?;
    let d = devices(name, &s)?;
    let mut c = new_cell(name, t, &[("A", Direction::Input), ("Y", Direction::Output)]);
    let inp = input(&mut c, t, &s, "A_N")?;
    let isl = &inp.island;
    let cut = isl.column;

    // NMOS at x, m3 over m4's drain next to the shared source, so that the drains line up; pull-ups
    // longer than the pull-downs move m2 right by the difference
    let pitch = r.cnt + 2 * r.cnt_to_gate + d.m4.l;
    let x = up5((isl.nwell.x1 + r.nwell_to_nactiv).max(cut.1 + r.nwell_enc_hv_p - (d.m4.ng - 1) * pitch));
    let gap = d.m3.l + d.m1.l - d.m4.l - d.m2.l;
    if gap < 0 {
        return fail!("{name}: m1 and m3 together need at least m2's and m4's gate length for their drains to line up");
    }
    let (m4, m2) = pull_downs(&mut c, t, (d.m4, d.m2), x, gap, ("Q", "Q_N"))?;
    let p_y1 = t.pactiv_y1;
    let pw = |dev: &Device| Some((p_y1 - dev.w, p_y1));
    let narrow = if d.m1.w < d.m3.w { d.m1 } else { d.m3 };
    let shared = Some((p_y1 - narrow.w + r.act_enc_cnt, p_y1));
    let q_column = inner_drain(&m4).clone();
    let m3 = mos::place(&mut c, r, d.m3, q_column.x0 - r.act_enc_cnt, p_y1 - d.m3.w, &[pw(d.m3), shared], &["Q", "VDDH"])?;
    let m1p = mos::place(&mut c, r, d.m1, m3.columns[1].x0 - r.act_enc_cnt, p_y1 - d.m1.w, &[None, pw(d.m1)], &["VDDH", "Q_N"])?;
    step_chain(&mut c, r, &[&m3, &m1p])?;
    if m3.columns[0].x0 != q_column.x0 || m1p.columns[1].x0 != m2.columns[1].x0 {
        return fail!("{name}: m1's and m3's drains do not stand over m2's and m4's");
    }
    // The output NMOS shares m2's last source column; after a one-finger m2, which ends on its drain,
    // it stands Act_b apart
    let shared = d.m2.ng % 2 == 0;
    let out_x = if shared { m2.columns.last().unwrap().x0 - r.act_enc_cnt } else { m2.activ.x1 + r.act_space };
    let (on, op) = output(&mut c, t, &d, out_x, shared)?;
    if shared {
        // m2's wider Activ steps down to the output NMOS's Gat_d before the output gate
        let step = on.gates[0].x0 - r.poly_to_activ;
        if step - m2.gates.last().unwrap().x1 < r.act_extension {
            return fail!("{name}: no room for m2's Activ to step down before the output gate");
        }
        reshape(&mut c, m2.activ, Rect::new(m2.activ.x0, m2.activ.y0, step, m2.activ.y1))?;
    }
    if op.activ.x0 - m1p.activ.x1 < r.act_space {
        return fail!("{name}: Xout_p is closer than Act_b to m1");
    }
    for col in m4.columns.iter().chain(m2.columns.iter().skip(1)).filter(|col| col.m1.is_some_and(|m| m.y1 <= t.keepout.0)) {
        to_vss(&mut c, col);
    }
    to_vddh(&mut c, t, &m3.columns[1]);

    // A_N: a contact right of the island's Activ, on poly along the NMOS Activ's edge to m4's gates
    let bar = (m4.activ.y1 + r.poly_to_activ, m4.activ.y1 + r.poly_to_activ + r.poly_width);
    let mid = (bar.0 + bar.1) / 2 - r.cnt / 2;
    let (an_cont, an_pad) = poly_contact(&mut c, t, isl.pmos.activ.x1 + r.polycnt_to_act, mid);
    poly(&mut c, Rect::new(an_pad.x0, bar.0, m4.gates.last().unwrap().x1, bar.1));
    let pd = m1(&isl.pmos.columns[1]);
    c.metal("A_N", "Metal1", Rect::new(pd.x0, an_cont.y0, an_cont.x1 + r.m1_endcap, an_cont.y1));

    // A: up from in_p's gate, over m4, down onto m2's gates
    let p = isl.pmos.gates[0];
    let a0 = (an_pad.y1 + r.poly_space).max(isl.pmos.activ.y1.max(isl.tie.y1) + r.poly_to_activ);
    let a = (a0, a0 + r.poly_width);
    let drop = m2.gates[0].x0;
    if drop - m4.gates.last().unwrap().x1 < r.poly_space {
        return fail!("{name}: A's poly cannot pass between m4 and m2");
    }
    poly(&mut c, Rect::new(p.x0, p.y1 - r.endcap, p.x1, a.1));
    poly(&mut c, Rect::new(p.x0, a.0, drop + r.poly_width, a.1));
    poly(&mut c, Rect::new(drop, bar.0, drop + r.poly_width, a.1));
    poly(&mut c, Rect::new(m2.gates[0].x0, bar.0, m2.gates.last().unwrap().x1, bar.1));

    // Q_N: a contact under its strip, on poly from m3's gate to the output gates
    let (qn, q) = (m1(&m2.columns[1]), m1(&q_column));
    let qn_y = a.1 + r.poly_space;
    let (_, qn_pad) = poly_contact(&mut c, t, m2.columns[1].x0, qn_y + r.poly_enc_cnt);
    let g3 = m3.gates[0];
    let k = keepers(&mut c, t, &s, &inp, t.remnant + r.nwell_to_nactiv, cut.1, qn_y, ("Q_N", "Q"))?;
    if k.activ.x1 + r.nwell_to_nactiv > cut.1 {
        return fail!("{name}: the keepers reach closer than NW_d1 to the band beside the island column");
    }
    poly(&mut c, Rect::new(k.line.x0.min(g3.x0), qn_y, on.gates[0].x1, qn_y + r.poly_width));
    poly(&mut c, Rect::new(g3.x0, qn_y, g3.x1, g3.y0 + r.endcap));
    c.metal("Q_N", "Metal1", Rect::new(qn.x0, qn.y0, qn.x1, m1(&m1p.columns[1]).y1));

    // Q: a contact on m1's gate, Metal1 back over m3's gate to Q's strip
    let g1 = m1p.gates[0];
    let (q_cont, q_pad) = poly_contact(&mut c, t, g1.x0 + r.poly_enc_cnt, qn_pad.y1 + r.poly_space + r.poly_enc_cnt);
    if q_cont.y1 + r.polycnt_to_act > m1p.activ.y0 || q_cont.x1 + r.m1_endcap + r.m1_space > qn.x0 {
        return fail!("{name}: no room for m1's gate contact");
    }
    poly(&mut c, Rect::new(g1.x0, q_pad.y0, g1.x1, g1.y0 + r.endcap));
    c.metal("Q", "Metal1", Rect::new(q.x0, q.y0, q.x1, m1(&m3.columns[0]).y1.max(k.metal.y1)));
    c.metal("Q", "Metal1", Rect::new(q.x0, q_cont.y0, q_cont.x1 + r.m1_endcap, q_cont.y1));
    c.metal("Q", "Metal1", Rect::new(k.metal.x0, k.metal.y0, q.x1, k.metal.y1));

    let right = on.activ.x1.max(op.activ.x1) + t.pactiv_side;
    finish(&mut c, t, right, (t.remnant, cut.1), Some(inp.hole), Some(k.notch))?;
    Ok(c)
}

/// ls_lh_cr_x1: m2, m4 and, apart, the output NMOS below; the PMOS m1, m5, m6, m3 on one Activ
/// above, m6's gate over m4's first, so that A_N rises on one poly from m4 to m6. A reaches m2 on
/// poly under the island's Activ and m5 over the top of the PMOS. Q_N crosses on Metal1 to m3's gate
/// and on to the output gates on poly; Q crosses above it to m1's gate.
pub fn ls_lh_cr_x1(ctx: &Ctx) -> Result<Cell> {
    let (t, r) = (&ctx.tpl, &ctx.tpl.rules);
    let name = "ls_lh_cr_x1";
    let s = ctx.schematic(name)?;
    let d = devices(name, &s)?;
    let (m5d, m6d) = (s.device("m5")?, s.device("m6")?);
    expect_kind(name, m5d, Kind::HvPmos)?;
    expect_kind(name, m6d, Kind::HvPmos)?;
    let mut c = new_cell(name, t, &[("A", Direction::Input), ("Y", Direction::Output)]);
    let inp = input(&mut c, t, &s, "A_N")?;
    let isl = &inp.island;

    // Keepers first, right of A's GatPoly over the island; they may widen the island column. Q
    // reaches them on GatPoly above A_N's contact, which stands over the pull-downs' bars.
    let (_, finger_top) = nmos_finger(name, t, d.m2)?;
    let level_y0 = finger_top + r.poly_to_activ + r.poly_width + r.poly_space;
    let q_line = level_y0 + 2 * r.poly_enc_cnt + r.cnt + r.poly_space;
    let k = keepers(&mut c, t, &s, &inp, isl.pmos.gates[0].x1 + r.poly_to_activ, isl.column.1, q_line, ("Q", "Q_N"))?;
    let cut = (isl.column.0, isl.column.1.max(k.activ.x1 + r.nwell_to_nactiv));

    // NMOS at x; the PMOS chain lies so that m6's gate stands over m4's first, two pitches after m1's
    let pitch = r.cnt + 2 * r.cnt_to_gate + d.m2.l;
    let x = up5((isl.nwell.x1 + r.nwell_to_nactiv).max(cut.1 + r.nwell_enc_hv_p - (d.m2.ng - 2) * pitch));
    let (m2, m4) = pull_downs(&mut c, t, (d.m2, d.m4), x, 0, ("Q_N", "Q"))?;
    let p_y1 = t.pactiv_y1;
    let pw = |dev: &Device| Some((p_y1 - dev.w, p_y1));
    let chain_x = x + (d.m2.ng - 2) * pitch;
    let m1p = mos::place(&mut c, r, d.m1, chain_x, p_y1 - d.m1.w, &[pw(d.m1), None], &["Q_N", "S1"])?;
    let narrow = if m5d.w < m6d.w { m5d } else { m6d };
    let shared = Some((p_y1 - narrow.w + r.act_enc_cnt, p_y1));
    let m5 = mos::place(&mut c, r, m5d, m1p.columns[1].x0 - r.act_enc_cnt, p_y1 - m5d.w, &[None, shared], &["S1", "VDDH"])?;
    let m6 = mos::place(&mut c, r, m6d, m5.columns[1].x0 - r.act_enc_cnt, p_y1 - m6d.w, &[None, None], &["VDDH", "S3"])?;
    let m3 = mos::place(&mut c, r, d.m3, m6.columns[1].x0 - r.act_enc_cnt, p_y1 - d.m3.w, &[None, pw(d.m3)], &["S3", "Q"])?;
    step_chain(&mut c, r, &[&m1p, &m5, &m6, &m3])?;
    if m6.gates[0].x0 != m4.gates[0].x0 || m6.gates[0].x1 != m4.gates[0].x1 {
        return fail!("{name}: m6 needs m4's gate length to stand over m4's first gate");
    }
    let (on, op) = output(&mut c, t, &d, m4.activ.x1.max(m3.activ.x1) + r.act_space, false)?;
    for col in m2.columns.iter().chain(m4.columns.iter().skip(1)).filter(|col| col.m1.is_some_and(|m| m.y1 <= t.keepout.0)) {
        to_vss(&mut c, col);
    }
    to_vddh(&mut c, t, &m5.columns[1]);

    // A: under the island's Activ to beyond A_N's contact, up to the bar on m2's gates
    let bar = (m2.activ.y1 + r.poly_to_activ, m2.activ.y1 + r.poly_to_activ + r.poly_width);
    let an = inp.a_n;
    let level = (bar.1 + r.poly_space, bar.1 + r.poly_space + r.poly_width);
    let (an_cont, an_pad) = poly_contact(&mut c, t, isl.pmos.activ.x1 + r.polycnt_to_act, level.0 + r.poly_enc_cnt);
    if level.0 != level_y0 || an_pad.y1 + r.poly_space > q_line {
        return fail!("{name}: A_N's contact reaches Q's GatPoly to the keepers");
    }
    // From in_p's drain column, so that no notch is left beside it
    let pd = m1(&isl.pmos.columns[1]);
    c.metal("A_N", "Metal1", Rect::new(an.x0, an.y0, an_cont.x1 + r.m1_endcap, an.y1));
    c.metal("A_N", "Metal1", Rect::new(pd.x0, an.y0.min(an_cont.y0), an_cont.x1 + r.m1_endcap, an.y1.max(an_cont.y1)));
    let jog = an_pad.x1 + r.poly_space;
    if jog + r.poly_width + r.poly_to_activ > m2.activ.x0 {
        return fail!("{name}: no room for A's poly before m2");
    }
    poly(&mut c, Rect::new(inp.lower.x0, inp.lower.y0, jog + r.poly_width, inp.lower.y1));
    poly(&mut c, Rect::new(jog, inp.lower.y0, jog + r.poly_width, bar.1));
    poly(&mut c, Rect::new(jog, bar.0, m2.gates.last().unwrap().x1, bar.1));

    // A_N: a contact above the end of its Metal1, on poly to m4's first gate, up to m6 and along m4
    let g4 = m4.gates[0];
    poly(&mut c, Rect::new(an_pad.x0, level.0, g4.x1, level.1));
    poly(&mut c, Rect::new(g4.x0, bar.0, g4.x1, m6.gates[0].y0 + r.endcap));
    poly(&mut c, Rect::new(g4.x0, bar.0, m4.gates.last().unwrap().x1, bar.1));

    // A over the top: up from in_p's gate, across above the PMOS gates, down onto m5's gate
    let p = isl.pmos.gates[0];
    let top = (m5.gates[0].y1 + r.poly_space, m5.gates[0].y1 + r.poly_space + r.poly_width);
    poly(&mut c, Rect::new(p.x0, p.y1 - r.endcap, p.x1, top.1));
    poly(&mut c, Rect::new(p.x0, top.0, m5.gates[0].x1, top.1));
    poly(&mut c, Rect::new(m5.gates[0].x0, m5.gates[0].y1 - r.endcap, m5.gates[0].x1, top.1));

    // Q low on the right, Q_N across to m3's gate, Q high across to m1's gate
    let (qn_n, q_n) = (m1(inner_drain(&m2)), m1(&m4.columns[1]));
    let (qn_p, q_p) = (m1(&m1p.columns[0]), m1(&m3.columns[1]));
    let q_low = an.y0;
    c.metal("Q", "Metal1", Rect::new(q_n.x0, q_n.y0, q_n.x1, q_low + r.m1_width));
    c.metal("Q", "Metal1", Rect::new(q_n.x0, q_low, q_p.x1, q_low + r.m1_width));
    c.metal("Q", "Metal1", Rect::new(q_p.x0, q_low, q_p.x1, q_p.y1));

    let qn_y = (q_low + r.m1_width + r.m1_space).max(bar.1 + r.poly_space + r.poly_enc_cnt);
    let g3 = m3.gates[0];
    let (qn_cont, qn_pad) = poly_contact(&mut c, t, g3.x0 + r.poly_enc_cnt, qn_y);
    if qn_cont.x1 + r.m1_endcap + r.m1_space > q_p.x0 {
        return fail!("{name}: m3's gate contact is closer than M1_b to Q");
    }
    poly(&mut c, Rect::new(g3.x0, qn_pad.y0, g3.x1, g3.y0 + r.endcap));
    poly(&mut c, Rect::new(g3.x0, qn_pad.y0, on.gates[0].x1, qn_pad.y0 + r.poly_width));
    c.metal("Q_N", "Metal1", Rect::new(qn_n.x0, qn_n.y0, qn_n.x1, qn_cont.y1));
    c.metal("Q_N", "Metal1", Rect::new(qn_p.x0, qn_cont.y0, qn_cont.x1 + r.m1_endcap, qn_cont.y1));
    c.metal("Q_N", "Metal1", Rect::new(qn_p.x0, qn_cont.y0, qn_p.x1, qn_p.y1.max(k.metal.y1)));
    c.metal("Q_N", "Metal1", Rect::new(k.metal.x0, k.metal.y0, qn_p.x1, k.metal.y1));

    let g1 = m1p.gates[0];
    let q_y = (qn_cont.y1 + r.m1_space).max(level.1 + r.poly_space + r.poly_enc_cnt);
    let (q_cont, _) = poly_contact(&mut c, t, g1.x1 - r.poly_enc_cnt - r.cnt, q_y);
    if q_cont.x0 - r.m1_endcap - r.m1_space < qn_p.x1 || q_cont.y1 + r.polycnt_to_act > m1p.activ.y0 {
        return fail!("{name}: no room for m1's gate contact");
    }
    poly(&mut c, Rect::new(g1.x0, q_line, g1.x1, g1.y0 + r.endcap));
    poly(&mut c, Rect::new(k.line.x0, q_line, g1.x1, q_line + r.poly_width));
    c.metal("Q", "Metal1", Rect::new(q_cont.x0 - r.m1_endcap, q_cont.y0, q_p.x1, q_cont.y1));

    let right = on.activ.x1.max(op.activ.x1) + t.pactiv_side;
    finish(&mut c, t, right, (t.remnant, cut.1), Some(inp.hole), Some(k.notch))?;
    Ok(c)
}

/// The thin-oxide island test cell: the up-shifters' input stage alone, an inverter on VDDL from A
/// to Y.
pub fn input_test(ctx: &Ctx, name: &str) -> Result<Cell> {
    let t = &ctx.tpl;
    let s = ctx.schematic(name)?;
    let mut c = new_cell(name, t, &[("A", Direction::Input), ("Y", Direction::Output)]);
    let inp = input(&mut c, t, &s, "Y")?;
    let isl = &inp.island;

    // Y: a strip on the track beside in_p's drain, from the output's Metal1 up over two tracks
    let dr = m1(&isl.pmos.columns[1]);
    let half = t.landing();
    let track = t.track_near(dr.x1 + t.rules.m1_space + half);
    let (x0, x1) = strip_x(t, track, (dr.x0, dr.x1));
    let ys: Vec<i64> = t.pin_track_ys().into_iter().filter(|k| k - half >= inp.a_n.y0).collect();
    if ys.len() < 2 {
        return fail!("{name}: fewer than two pin tracks above the output's Metal1");
    }
    c.metal("Y", "Metal1", Rect::new(x0, inp.a_n.y0, x1, ys[1] + half));
    c.label("Y", "Metal1", Point::new(track, ys[0]))?;

    finish(&mut c, t, isl.pmos.activ.x1, isl.column, Some(inp.hole), None)?;
    Ok(c)
}

/// An island test cell: the VDDL island alone, its PMOS's gate on A and drain on Y.
pub fn island_test(ctx: &Ctx, name: &str) -> Result<Cell> {
    let (t, r) = (&ctx.tpl, &ctx.tpl.rules);
    let s = ctx.schematic(name)?;
    let dev = s.device("p")?;
    let mut c = new_cell(name, t, &[("A", Direction::Input), ("Y", Direction::Output)]);
    let isl = island(&mut c, t, dev, t.remnant + t.nw_b1, "Y")?;
    let ys = t.pin_track_ys();
    let half = t.landing();

    // Y: the drain's strip over tracks 3 and 4
    let dr = m1(&isl.pmos.columns[1]);
    let track = t.track_near((dr.x0 + dr.x1) / 2);
    let (x0, x1) = strip_x(t, track, (dr.x0, dr.x1));
    let y = Rect::new(x0, (ys[0] - half).min(dr.y0), x1, (ys[1] + half).max(dr.y1));
    c.metal("Y", "Metal1", y);
    c.label("Y", "Metal1", Point::new(track, ys[0]))?;

    // A: a gate contact above Y's strip, on a strip over the next two tracks
    let g = isl.pmos.gates[0];
    let cont_y = (isl.pmos.activ.y1 + r.polycnt_to_act).max(y.y1 + r.m1_space);
    let (cont, pad) = poly_contact(&mut c, t, (g.x0 + g.x1) / 2 / 5 * 5 - r.cnt / 2, cont_y);
    poly(&mut c, Rect::new(g.x0, g.y1 - r.endcap, g.x1, pad.y1));
    let above: Vec<i64> = ys.iter().copied().filter(|k| k - half >= cont.y0).collect();
    if above.len() < 2 {
        return fail!("{name}: fewer than two pin tracks above the gate contact");
    }
    let track = t.track_near((cont.x0 + cont.x1) / 2);
    let (x0, x1) = strip_x(t, track, (cont.x0 - r.m1_endcap, cont.x1 + r.m1_endcap));
    c.metal("A", "Metal1", Rect::new(x0, cont.y0, x1, above[1] + half));
    c.label("A", "Metal1", Point::new(track, above[0]))?;

    finish(&mut c, t, isl.pmos.activ.x1, isl.column, isl.hole, None)?;
    Ok(c)
}
