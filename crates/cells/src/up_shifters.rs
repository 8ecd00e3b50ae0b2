use geom::{fail, Cell, Direction, Point, Rect, Result};

use crate::mos::{self, Column, Kind, Placed};
use crate::schematic::{Device, Schematic};
use crate::stages::{buffer, buffer_drift, expect_kind, finish, input, inverter, m1, new_cell, nmos_channel, nmos_finger, pmos_y0, poly, poly_contact, reshape, small_inverter, step_chain, to_vddh, to_vss, Input};
use crate::template::{up5, Template};
use crate::Ctx;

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

/// The mirror's devices in the latch's places: the diode m1 where the cross-coupled latch has its m3,
/// m2 for its m1, m3 for its m4 and m4 for its m2; with them the diode's node and the output node.
fn mirror_devices<'a>(name: &str, s: &'a Schematic) -> Result<(Devices<'a>, (&'a str, &'a str))> {
    let drawn = ["in_n", "in_p", "m1", "m2", "m3", "m4", "out_n", "out_p"];
    if let Some(extra) = s.devices.keys().find(|k| !drawn.contains(&k.as_str())) {
        return fail!("{name}: the mirror is drawn without keepers and has no place for X{extra}");
    }
    let (m1, m2, m3, m4) = (s.device("m1")?, s.device("m2")?, s.device("m3")?, s.device("m4")?);
    let d = Devices { m1: m2, m2: m4, m3: m1, m4: m3, out_n: s.device("out_n")?, out_p: s.device("out_p")? };
    for (dev, kind) in [(m1, Kind::HvPmos), (m2, Kind::HvPmos), (d.out_p, Kind::HvPmos), (m3, Kind::HvNmos), (m4, Kind::HvNmos), (d.out_n, Kind::HvNmos)] {
        expect_kind(name, dev, kind)?;
    }
    if !(1..=MOST_FINGERS).contains(&m3.ng) || !(1..=MOST_FINGERS).contains(&m4.ng) || m1.ng != 1 || m2.ng != 1 {
        return fail!("{name}: the generator draws m3 and m4 in one to {MOST_FINGERS} fingers and m1 and m2 in one");
    }

    // Drains and gates as the layout joins them
    let (diode, out) = (m1.nets[0].as_str(), m2.nets[0].as_str());
    if !m1.nets[1].eq_ignore_ascii_case(diode) {
        return fail!("{name}: Xm1 is the mirror's diode, and its gate {} is not its drain {diode}", m1.nets[1]);
    }
    for (dev, pin, net, part) in [(m2, 1, diode, "gate"), (m3, 0, diode, "drain"), (m4, 0, out, "drain"), (d.out_n, 1, out, "gate"), (d.out_p, 1, out, "gate")] {
        if !dev.nets[pin].eq_ignore_ascii_case(net) {
            return fail!("{name}: X{} has its {part} on {}, where the mirror draws {net}", dev.name, dev.nets[pin]);
        }
    }
    Ok((d, (diode, out)))
}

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
    nmos_channel(&c.name.clone(), t, d.out_n)?;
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

/// How the latch's pull-ups are gated.
#[derive(Clone, Copy)]
enum Load {
    /// Each pull-up on the other node, keepers on both
    Cross,
    /// m3 a diode on the left node, mirrored onto the right one by m1; no keepers
    Mirror,
}

/// The parts of the latch that its output stages meet.
struct Latch {
    m2: Placed,
    m1: Placed,
    /// The right node's GatPoly at its contact over m2's first drain, reaching back to m3's gate and
    /// the keepers in the cross-coupled latch; a stage gated by the right node runs it on to its gates
    qn_line: Rect,
    qn_pad: Rect,
    /// A's GatPoly along m2's gates
    a_line: Rect,
    /// The left node's GatPoly pad: on m1's gate in the cross-coupled latch, on m3's in the mirror
    q_pad: Rect,
    column: (i64, i64),
    hole: Rect,
    notch: Option<Rect>,
}

/// The latch of the cross-coupled and current-mirror shifters, with its input stage: m4 and m2 on one
/// Activ, m3 and m1 above, their drains over m4's and m2's, so that the left node `nets.0` and the
/// right node `nets.1` rise straight. A_N reaches m4's gates on poly at the Activ's edge, A crosses
/// over it to m2's. Cross-coupled, the right node joins m3's gate and the keepers on poly under the
/// left node's strip, and the left node reaches m1's gate on Metal1 over m3's. In the mirror the left
/// node reaches m3's gate on Metal1 from its strip, and m1's on a GatPoly bridge under the PMOS.
fn latch(c: &mut Cell, t: &Template, s: &Schematic, d: &Devices, load: Load, nets: (&str, &str)) -> Result<Latch> {
    let r = &t.rules;
    let name = c.name.clone();
    let (left, right) = nets;
    let inp = input(c, t, s, "A_N")?;
    let isl = &inp.island;
    let cut = isl.column;

    // NMOS at x, m3 over m4's drain next to the shared source, so that the drains line up; pull-ups
    // longer than the pull-downs move m2 right by the difference, shorter ones m1
    let pitch = r.cnt + 2 * r.cnt_to_gate + d.m4.l;
    let x = up5((isl.nwell.x1 + r.nwell_to_nactiv).max(cut.1 + r.nwell_enc_hv_p - (d.m4.ng - 1) * pitch));
    let gap = d.m3.l + d.m1.l - d.m4.l - d.m2.l;
    let (m4, m2) = pull_downs(c, t, (d.m4, d.m2), x, gap.max(0), nets)?;
    let p_y1 = t.pactiv_y1;
    let pw = |dev: &Device| Some((p_y1 - dev.w, p_y1));
    let narrow = if d.m1.w < d.m3.w { d.m1 } else { d.m3 };
    let shared = Some((p_y1 - narrow.w + r.act_enc_cnt, p_y1));
    let q_column = inner_drain(&m4).clone();
    let m3 = mos::place(c, r, d.m3, q_column.x0 - r.act_enc_cnt, p_y1 - d.m3.w, &[pw(d.m3), shared], &[left, "VDDH"])?;
    let m1p = mos::place(c, r, d.m1, m3.columns[1].x0 - r.act_enc_cnt - gap.min(0), p_y1 - d.m1.w, &[None, pw(d.m1)], &["VDDH", right])?;
    step_chain(c, r, &[&m3, &m1p])?;
    // Bare diffusion over m1's move where neither Activ steps across it
    if d.m1.w == d.m3.w && m1p.activ.x0 > m3.activ.x1 {
        c.rect("Activ.drawing", Rect::new(m3.activ.x1, m3.activ.y0, m1p.activ.x0, p_y1));
    }
    if m3.columns[0].x0 != q_column.x0 || m1p.columns[1].x0 != m2.columns[1].x0 {
        return fail!("{name}: X{}'s and X{}'s drains do not stand over X{}'s and X{}'s", d.m3.name, d.m1.name, d.m4.name, d.m2.name);
    }
    for col in m4.columns.iter().chain(m2.columns.iter().skip(1)).filter(|col| col.m1.is_some_and(|m| m.y1 <= t.keepout.0)) {
        to_vss(c, col);
    }
    to_vddh(c, t, &m3.columns[1]);

    // A_N: a contact right of the island's Activ, on poly along the NMOS Activ's edge to m4's gates
    let bar = (m4.activ.y1 + r.poly_to_activ, m4.activ.y1 + r.poly_to_activ + r.poly_width);
    let mid = (bar.0 + bar.1) / 2 - r.cnt / 2;
    let (an_cont, an_pad) = poly_contact(c, t, isl.pmos.activ.x1 + r.polycnt_to_act, mid);
    poly(c, Rect::new(an_pad.x0, bar.0, m4.gates.last().unwrap().x1, bar.1));
    let pd = m1(&isl.pmos.columns[1]);
    c.metal("A_N", "Metal1", Rect::new(pd.x0, an_cont.y0, an_cont.x1 + r.m1_endcap, an_cont.y1));

    // A: up from in_p's gate, over m4, down onto m2's gates
    let p = isl.pmos.gates[0];
    let a0 = (an_pad.y1 + r.poly_space).max(isl.pmos.activ.y1.max(isl.tie.y1) + r.poly_to_activ);
    let a = (a0, a0 + r.poly_width);
    let drop = m2.gates[0].x0;
    if drop - m4.gates.last().unwrap().x1 < r.poly_space {
        return fail!("{name}: A's poly cannot pass between X{} and X{}", d.m4.name, d.m2.name);
    }
    poly(c, Rect::new(p.x0, p.y1 - r.endcap, p.x1, a.1));
    poly(c, Rect::new(p.x0, a.0, drop + r.poly_width, a.1));
    poly(c, Rect::new(drop, bar.0, drop + r.poly_width, a.1));
    let a_line = Rect::new(m2.gates[0].x0, bar.0, m2.gates.last().unwrap().x1, bar.1);
    poly(c, a_line);

    // The right node: a contact under its strip
    let (qn, q) = (m1(&m2.columns[1]), m1(&q_column));
    let qn_y = a.1 + r.poly_space;
    let (_, qn_pad) = poly_contact(c, t, m2.columns[1].x0, qn_y + r.poly_enc_cnt);
    c.metal(right, "Metal1", Rect::new(qn.x0, qn.y0, qn.x1, m1(&m1p.columns[1]).y1));
    let (g1, g3) = (m1p.gates[0], m3.gates[0]);
    let q_top = m1(&m3.columns[0]).y1;

    let (qn_line, q_pad, notch) = match load {
        Load::Cross => {
            // On poly to m3's gate and the keepers
            let k = keepers(c, t, s, &inp, t.remnant + r.nwell_to_nactiv, cut.1, qn_y, (right, left))?;
            if k.activ.x1 + r.nwell_to_nactiv > cut.1 {
                return fail!("{name}: the keepers reach closer than NW_d1 to the band beside the island column");
            }
            let qn_line = Rect::new(k.line.x0.min(g3.x0), qn_y, qn_pad.x1, qn_y + r.poly_width);
            poly(c, Rect::new(g3.x0, qn_y, g3.x1, g3.y0 + r.endcap));

            // The left node: a contact on m1's gate, Metal1 back over m3's gate to its strip
            let (q_cont, q_pad) = poly_contact(c, t, g1.x0 + r.poly_enc_cnt, qn_pad.y1 + r.poly_space + r.poly_enc_cnt);
            if q_cont.y1 + r.polycnt_to_act > m1p.activ.y0 || q_cont.x1 + r.m1_endcap + r.m1_space > qn.x0 {
                return fail!("{name}: no room for X{}'s gate contact", d.m1.name);
            }
            poly(c, Rect::new(g1.x0, q_pad.y0, g1.x1, g1.y0 + r.endcap));
            c.metal(left, "Metal1", Rect::new(q.x0, q.y0, q.x1, q_top.max(k.metal.y1)));
            c.metal(left, "Metal1", Rect::new(q.x0, q_cont.y0, q_cont.x1 + r.m1_endcap, q_cont.y1));
            c.metal(left, "Metal1", Rect::new(k.metal.x0, k.metal.y0, q.x1, k.metal.y1));
            (qn_line, q_pad, Some(k.notch))
        }
        Load::Mirror => {
            // The left node: a contact on the diode's gate, Gat_b above the right node's, Metal1 back
            // to its strip; a bridge under both PMOS on to m1's gate. The contact stays off m1's gate,
            // where the cross-coupled latch has it, since a wide m1 leaves no Cnt_e for it there.
            let low = qn_pad.y1 + r.poly_space;
            let (cont, pad) = poly_contact(c, t, g3.x0 + r.poly_enc_cnt, low + r.poly_enc_cnt);
            let bridge = Rect::new(g3.x0, low, g1.x1, low + r.poly_width);
            if cont.y1 + r.polycnt_to_act > m3.activ.y0 || bridge.y1 + r.poly_to_activ > m1p.activ.y0 {
                return fail!("{name}: no room for X{}'s gate contact and the bridge to X{}'s gate under the PMOS", d.m3.name, d.m1.name);
            }
            poly(c, bridge);
            poly(c, Rect::new(g3.x0, low, g3.x1, g3.y0 + r.endcap));
            poly(c, Rect::new(g1.x0, low, g1.x1, g1.y0 + r.endcap));
            c.metal(left, "Metal1", Rect::new(q.x0, q.y0, q.x1, q_top));
            c.metal(left, "Metal1", Rect::new(q.x0, cont.y0, cont.x1 + r.m1_endcap, cont.y1));
            (Rect::new(qn_pad.x0, qn_y, qn_pad.x1, qn_y + r.poly_width), pad, None)
        }
    };

    Ok(Latch { m2, m1: m1p, qn_line, qn_pad, a_line, q_pad, column: (t.remnant, cut.1), hole: inp.hole, notch })
}

/// The output inverter after the latch, gated on the right node's GatPoly, and the frame. The output
/// NMOS shares m2's last source column; after a one-finger m2, which ends on its drain, it stands
/// Act_b apart.
fn latch_output(c: &mut Cell, t: &Template, d: &Devices, l: &Latch) -> Result<()> {
    let r = &t.rules;
    let name = c.name.clone();
    let m2 = &l.m2;
    let shared = d.m2.ng % 2 == 0;
    let out_x = if shared { m2.columns.last().unwrap().x0 - r.act_enc_cnt } else { m2.activ.x1 + r.act_space };
    let (on, op) = output(c, t, d, out_x, shared)?;
    if shared && on.activ.y0 > m2.activ.y0 {
        // A narrow output NMOS stands apart from the shared column, where m2's Activ already ends
        // Gat_d short of its gate; its channel ends Gat_d past m2's gate where it rises above m2
        step_chain(c, r, &[m2, &on])?;
    } else if shared {
        // m2's wider Activ steps down to the output NMOS's Gat_d before the output gate
        let step = on.gates[0].x0 - r.poly_to_activ;
        if step - m2.gates.last().unwrap().x1 < r.act_extension {
            return fail!("{name}: no room for X{}'s Activ to step down before the output gate", d.m2.name);
        }
        reshape(c, m2.activ, Rect::new(m2.activ.x0, m2.activ.y0, step, m2.activ.y1))?;
    }
    if op.activ.x0 - l.m1.activ.x1 < r.act_space {
        return fail!("{name}: Xout_p is closer than Act_b to X{}", d.m1.name);
    }
    poly(c, Rect::new(l.qn_line.x0, l.qn_line.y0, on.gates[0].x1, l.qn_line.y1));

    let right = on.activ.x1.max(op.activ.x1) + t.pactiv_side;
    finish(c, t, right, l.column, Some(l.hole), l.notch)
}

/// ls_lh_cc_x1: the latch, and the output NMOS on m2's Activ, its gate on Q_N's GatPoly.
pub fn ls_lh_cc_x1(ctx: &Ctx) -> Result<Cell> {
    let t = &ctx.tpl;
    let name = "ls_lh_cc_x1";
    let s = ctx.schematic(name)?;
    let d = devices(name, &s)?;
    let mut c = new_cell(name, t, &[("A", Direction::Input), ("Y", Direction::Output)]);
    let l = latch(&mut c, t, &s, &d, Load::Cross, ("Q", "Q_N"))?;
    latch_output(&mut c, t, &d, &l)?;
    Ok(c)
}

/// ls_lh_cm_x1: the latch drawn as a current mirror, the diode m1 where the cross-coupled latch has
/// its m3, and the output inverter as in ls_lh_cc_x1, gated by O.
pub fn ls_lh_cm_x1(ctx: &Ctx) -> Result<Cell> {
    let t = &ctx.tpl;
    let name = "ls_lh_cm_x1";
    let s = ctx.schematic(name)?;
    let (d, nets) = mirror_devices(name, &s)?;
    let mut c = new_cell(name, t, &[("A", Direction::Input), ("Y", Direction::Output)]);
    let l = latch(&mut c, t, &s, &d, Load::Mirror, nets)?;
    latch_output(&mut c, t, &d, &l)?;
    Ok(c)
}

/// ls_lh_cc_x4: the latch, then past m2 the first inverter, drain first, and on its source column
/// the output inverter's fingers. Q reaches the first inverter's gate on GatPoly from m1's gate,
/// stepping down past Q_N's contact to pass under Xmid_p's Activ; Y_N crosses that gate on Metal1 to
/// a contact on the output gates' bar.
pub fn ls_lh_cc_x4(ctx: &Ctx) -> Result<Cell> {
    let (t, r) = (&ctx.tpl, &ctx.tpl.rules);
    let name = "ls_lh_cc_x4";
    let s = ctx.schematic(name)?;
    let d = devices(name, &s)?;
    let (mid_n, mid_p) = small_inverter(name, &s)?;
    let mut c = new_cell(name, t, &[("A", Direction::Input), ("Y", Direction::Output)]);
    let l = latch(&mut c, t, &s, &d, Load::Cross, ("Q", "Q_N"))?;
    poly(&mut c, l.qn_line);
    let p_y0 = pmos_y0(name, t, mid_p)?;

    // The first inverter stands Act_b after m2, or further right where Q's GatPoly needs room to
    // step down between Q_N's contact and Xmid_p's Activ, where Xmid_p comes closer than Act_b to
    // m1, or Y_N's drains closer than M1_b to Q_N's Metal1; Xmid_p stands `drift` right of Xmid_n
    let q = l.q_pad;
    let low = q.y0.min(p_y0 - r.poly_to_activ - r.poly_width);
    if low < l.a_line.y1 + r.poly_space {
        return fail!("{name}: Q's GatPoly to Xmid_n comes closer than Gat_b to A's over m2");
    }
    let step = l.qn_pad.x1 + r.poly_space;
    let drift = buffer_drift((mid_n, mid_p), (d.out_n, d.out_p));
    let qn = m1(l.m2.columns.last().unwrap()).x1.max(m1(&l.m1.columns[1]).x1);
    let mut least = (l.m2.activ.x1 + r.act_space).max(l.m1.activ.x1 + r.act_space - drift);
    least = least.max(qn + r.m1_space + r.m1_endcap - r.act_enc_cnt - drift.min(0));
    if low < q.y0 {
        least = least.max(step + r.poly_width + r.poly_to_activ - drift);
    }
    let mid_x = up5(least);

    // First inverter, the output inverter's fingers on its source column, and Y_N between them
    let b = buffer(&mut c, t, (mid_n, mid_p), (d.out_n, d.out_p), mid_x, ("Y_N", "Y"))?;
    c.label("Y", "Metal1", Point::new(b.out.track, t.pin_track_ys()[1]))?;
    if b.p.activ.x0 - l.m1.activ.x1 < r.act_space {
        return fail!("{name}: Xmid_p is closer than Act_b to m1");
    }
    if b.across.x0 - qn < r.m1_space {
        return fail!("{name}: Y_N's drains come closer than M1_b to m2's");
    }

    // Q: on from m1's gate, down past Q_N's contact to stay Gat_d under Xmid_p's Activ
    if low == q.y0 {
        poly(&mut c, Rect::new(q.x0, low, b.bridge.x1, low + r.poly_width));
    } else {
        if step + r.poly_width + r.poly_to_activ > b.p.activ.x0 {
            return fail!("{name}: no room for Q's GatPoly to step down before Xmid_p");
        }
        poly(&mut c, Rect::new(q.x0, q.y0, step + r.poly_width, q.y0 + r.poly_width));
        poly(&mut c, Rect::new(step, low, step + r.poly_width, q.y0 + r.poly_width));
        poly(&mut c, Rect::new(step, low, b.bridge.x1, low + r.poly_width));
    }

    let right = b.out.n.activ.x1.max(b.out.p.activ.x1) + t.pactiv_side;
    finish(&mut c, t, right, l.column, Some(l.hole), l.notch)?;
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

    // NMOS at x and the PMOS chain `lead` right of it, m6's gate over m4's first. The chain may not
    // pass the band's edge, so m1 and m5 longer than m2 move the NMOS right instead, by the difference.
    if m6d.l != d.m4.l {
        return fail!("{name}: m6 needs m4's gate length to stand over m4's first gate");
    }
    let pitch = r.cnt + 2 * r.cnt_to_gate + d.m2.l;
    let lead = (d.m2.ng - 2) * pitch + 2 * d.m2.l - d.m1.l - m5d.l;
    let x = up5((isl.nwell.x1 + r.nwell_to_nactiv).max(cut.1 + r.nwell_enc_hv_p - lead));
    let (m2, m4) = pull_downs(&mut c, t, (d.m2, d.m4), x, 0, ("Q_N", "Q"))?;
    let p_y1 = t.pactiv_y1;
    let pw = |dev: &Device| Some((p_y1 - dev.w, p_y1));
    let chain_x = x + lead;
    let m1p = mos::place(&mut c, r, d.m1, chain_x, p_y1 - d.m1.w, &[pw(d.m1), None], &["Q_N", "S1"])?;
    let narrow = if m5d.w < m6d.w { m5d } else { m6d };
    let shared = Some((p_y1 - narrow.w + r.act_enc_cnt, p_y1));
    let m5 = mos::place(&mut c, r, m5d, m1p.columns[1].x0 - r.act_enc_cnt, p_y1 - m5d.w, &[None, shared], &["S1", "VDDH"])?;
    let m6 = mos::place(&mut c, r, m6d, m5.columns[1].x0 - r.act_enc_cnt, p_y1 - m6d.w, &[None, None], &["VDDH", "S3"])?;
    let m3 = mos::place(&mut c, r, d.m3, m6.columns[1].x0 - r.act_enc_cnt, p_y1 - d.m3.w, &[None, pw(d.m3)], &["S3", "Q"])?;
    step_chain(&mut c, r, &[&m1p, &m5, &m6, &m3])?;
    if m6.gates[0].x0 != m4.gates[0].x0 || m6.gates[0].x1 != m4.gates[0].x1 {
        return fail!("{name}: m6's gate does not stand over m4's first gate");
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
