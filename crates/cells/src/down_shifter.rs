use geom::{fail, Cell, Direction, Point, Rect, Result};

use crate::island::{pair, Pair};
use crate::mos::{self, Kind, Placed, Spec, Stand};
use crate::schematic::{Device, Schematic};
use crate::stages::{expect_kind, finish_holes, jumper, m1, new_cell, poly, poly_contact, strip_x, to_vss, Channel};
use crate::template::{up5, Template};
use crate::Ctx;

/// Up to this many fingers in_p; each adds one finger pitch to the island and the cell.
const MOST_FINGERS: i64 = 5;

struct Devices<'a> {
    in_n: &'a Device,
    in_p: &'a Device,
    out_n: &'a Device,
    out_p: &'a Device,
    /// The input stage's output, as the schematic names it
    a_n: &'a str,
}

fn devices<'a>(name: &str, s: &'a Schematic) -> Result<Devices<'a>> {
    let drawn = ["in_n", "in_p", "out_n", "out_p"];
    if let Some(extra) = s.devices.keys().find(|k| !drawn.contains(&k.as_str())) {
        return fail!("{name}: the generator draws two inverters and has no place for X{extra}");
    }
    let (in_n, in_p, out_n, out_p) = (s.device("in_n")?, s.device("in_p")?, s.device("out_n")?, s.device("out_p")?);
    if !matches!(Kind::of(&in_n.model)?, Kind::HvNmos | Kind::LvNmos) || !matches!(Kind::of(&in_p.model)?, Kind::HvPmos | Kind::LvPmos) {
        return fail!("{name}: Xin_n is {} and Xin_p {}, where the generator draws an NMOS and a PMOS", in_n.model, in_p.model);
    }
    expect_kind(name, out_n, Kind::LvNmos)?;
    expect_kind(name, out_p, Kind::LvPmos)?;
    for dev in [in_n, out_n, out_p] {
        if dev.ng != 1 {
            return fail!("{name}: X{} has {} fingers; the generator draws it in one", dev.name, dev.ng);
        }
    }
    if !(1..=MOST_FINGERS).contains(&in_p.ng) {
        return fail!("{name}: Xin_p has {} fingers; the generator draws one to {MOST_FINGERS}", in_p.ng);
    }

    // Nets as the layout joins them
    let a_n = in_n.nets[0].as_str();
    if s.ports.iter().any(|p| p.eq_ignore_ascii_case(a_n)) {
        return fail!("{name}: Xin_n's drain is on the port {a_n}, where the layout draws an inner node");
    }
    let joined = [(in_n, [a_n, "A", "VSS", "VSS"]), (in_p, [a_n, "A", "VDDL", "VDDL"]), (out_n, ["Y", a_n, "VSS", "VSS"]), (out_p, ["Y", a_n, "VDDL", "VDDL"])];
    for (dev, nets) in joined {
        for ((part, want), net) in ["drain", "gate", "source", "body"].iter().zip(nets).zip(&dev.nets) {
            if !net.eq_ignore_ascii_case(want) {
                return fail!("{name}: X{} has its {part} on {net}, where the layout draws {want}", dev.name);
            }
        }
    }
    Ok(Devices { in_n, in_p, out_n, out_p, a_n })
}

/// in_n in the island column's left margin, drawn by `input_nmos`.
struct InputNmos {
    n: Placed,
    /// ThickGateOx is open here over a thin-oxide in_n
    hole: Option<Rect>,
    /// GatPoly from VSS under the VDDL track to a thin-oxide in_n's source
    jumper: Option<Rect>,
    /// NW_d1 from the island's NWell, NW_d for thin oxide
    to_island: i64,
}

/// The channel of a thick in_n: from the row's N+ edge across the VDDL band, or above the band with
/// its source stepped down across it, up to the width where the first form starts.
fn thick_channel(name: &str, t: &Template, dev: &Device) -> Result<Channel> {
    let r = &t.rules;
    let least = r.hv_nmos_w.max(r.cnt + 2 * r.act_enc_cnt);
    let across = t.keepout.1 + r.cnt + r.act_enc_cnt - t.nactiv_y0;
    let most = t.nactiv_y1 - t.nactiv_y0;
    if dev.w < least || dev.w > most {
        return fail!("{name}: Xin_n w = {} nm; the generator draws a {} in_n from {least} to {most} nm", dev.w, dev.model);
    }
    if dev.w >= across {
        return Ok(Channel { y0: t.nactiv_y0, y1: t.nactiv_y0 + dev.w, narrow: false });
    }
    let y0 = t.keepout.1 - r.act_enc_cnt;
    Ok(Channel { y0, y1: y0 + dev.w, narrow: true })
}

/// in_n from its source at the left, drain on `a_n`. Thick, as the row's NMOS fingers, its source
/// on the rail, right of the band's corner by as much as NW_d1 asks where the channel rises near it.
/// Thin, above the VDDL band in a hole TGO_f from the cell's oxide edge, so that a neighbour's hole,
/// mirrored, keeps TGO_f from it; its source on a jumper to VSS at its left.
fn input_nmos(c: &mut Cell, t: &Template, dev: &Device, a_n: &str) -> Result<InputNmos> {
    let r = &t.rules;
    let name = c.name.clone();
    match Kind::of(&dev.model)? {
        Kind::HvNmos => {
            let channel = thick_channel(&name, t, dev)?;
            let dy = t.nwell_y0 - channel.y1;
            let dx = if dy < r.nwell_to_nactiv { (((r.nwell_to_nactiv.pow(2) - dy.pow(2)) as f64).sqrt().ceil()) as i64 } else { 0 };
            let specs = [
                Spec { window: Some((t.nactiv_y0, t.keepout.0)), net: "VSS", stand: channel.source(t, true) },
                Spec { window: Some((t.keepout.1, channel.y1)), net: a_n, stand: Stand::Near },
            ];
            let n = mos::place_columns(c, r, dev, t.pactiv_side.max(up5(t.remnant + dx)), channel.y0, &specs)?;
            to_vss(c, &n.columns[0]);
            Ok(InputNmos { n, hole: None, jumper: None, to_island: r.nwell_to_nactiv })
        }
        _ => {
            let y0 = t.keepout.1 - r.act_enc_cnt;
            let (least, most) = (r.cnt + 2 * r.act_enc_cnt, t.nwell_y0 - r.nwell_to_lv_nactiv - y0);
            if dev.w < least || dev.w > most {
                return fail!("{name}: Xin_n w = {} nm; the generator draws a {} in_n from {least} to {most} nm", dev.w, dev.model);
            }
            let hole_x0 = r.tgo_width - t.tgo_overhang;
            let window = Some((t.keepout.1, y0 + dev.w));
            let n = mos::place(c, r, dev, hole_x0 + r.tgo_to_activ, y0, &[window, window], &["VSS", a_n])?;
            let x = n.activ.x0 - r.polycnt_to_act.max(r.poly_to_activ + r.poly_enc_cnt) - r.cnt;
            let jumper = jumper(c, t, x, &n.columns[0]);
            let margin_y = r.tgo_to_activ.max(r.tgo_to_gate);
            let hole = Rect::new(hole_x0, n.activ.y0 - margin_y, n.activ.x1 + r.tgo_to_activ, n.activ.y1 + margin_y);
            Ok(InputNmos { n, hole: Some(hole), jumper: Some(jumper), to_island: r.nwell_to_lv_nactiv })
        }
    }
}

/// A: GatPoly from in_n's gate along a bar Gat_d over both Activ to in_p's gates; a contact above
/// in_n, Gat_b over a jumper beside it, on the last Metal2 track whose strip keeps M1_b from
/// in_n's drain; the pin strip up from it over two track crossings.
fn a_input(c: &mut Cell, t: &Template, inp: &InputNmos, isl: &Pair) -> Result<()> {
    let r = &t.rules;
    let name = c.name.clone();
    let (n, p) = (&inp.n, &isl.first);
    let g = n.gates[0];

    // Bar, and every gate up to it
    let bar_y0 = n.activ.y1.max(p.activ.y1) + r.poly_to_activ;
    let bar = Rect::new(g.x0, bar_y0, p.gates.last().unwrap().x1, bar_y0 + r.poly_width);
    poly(c, bar);
    for gate in [g].iter().chain(&p.gates) {
        if gate.y1 < bar.y1 {
            poly(c, Rect::new(gate.x0, gate.y1 - r.endcap, gate.x1, bar.y1));
        }
    }

    // Contact
    let drain = m1(&n.columns[1]);
    let (half, reach) = (t.landing(), t.landing().max(r.cnt / 2 + r.m1_endcap));
    let Some(track) = t.m2_tracks(drain.x0).into_iter().rfind(|x| x + reach + r.m1_space <= drain.x0) else {
        return fail!("{name}: no Metal2 track for A lies M1_b left of Xin_n's drain");
    };
    let mut cont_y = n.activ.y1 + r.polycnt_to_act;
    if let Some(j) = inp.jumper {
        cont_y = cont_y.max(j.y1 + r.poly_space + r.poly_enc_cnt);
    }
    let (cont, pad) = poly_contact(c, t, track - r.cnt / 2, cont_y);
    if pad.x1 < g.x0 || pad.x0 > g.x1 {
        poly(c, Rect::new(pad.x0.min(g.x0), pad.y0, pad.x1.max(g.x1), pad.y1));
    }

    // Pin
    let ys: Vec<i64> = t.pin_track_ys().into_iter().filter(|k| k - half >= cont.y0).collect();
    if ys.len() < 2 {
        return fail!("{name}: fewer than two pin tracks above A's gate contact");
    }
    let (x0, x1) = strip_x(t, track, (cont.x0 - r.m1_endcap, cont.x1 + r.m1_endcap));
    c.metal("A", "Metal1", Rect::new(x0, cont.y0, x1, ys[1] + half));
    c.label("A", "Metal1", Point::new(track, ys[0]))
}

/// A_N: a contact midway between the island's PMOS, an M1_c1 endcap above the VDDL band; GatPoly
/// from it along a bar Gat_d under the output stage's Activ to out_p's and out_n's gates; Metal1
/// from it up to a bus M1_b over in_p's source straps, which joins in_p's and in_n's drains.
fn a_n(c: &mut Cell, t: &Template, net: &str, inp: &InputNmos, isl: &Pair, out_n: &Placed) -> Result<()> {
    let r = &t.rules;
    let name = c.name.clone();
    let (p1, p2) = (&isl.first, &isl.second);

    // Contact and bar
    let x = (p1.activ.x1 + p2.activ.x0 - r.cnt) / 10 * 5;
    let (cont, pad) = poly_contact(c, t, x, t.keepout.1 + r.m1_endcap);
    let room = r.polycnt_to_act.max(r.m1_space - (r.act_enc_cnt - r.m1_endcap));
    if cont.x0 - p1.activ.x1 < room || p2.activ.x0 - cont.x1 < room {
        return fail!("{name}: no room for {net}'s contact between Xin_p and Xout_p");
    }
    let bar_y1 = p2.activ.y0.min(isl.tie.y0).min(out_n.activ.y0) - r.poly_to_activ;
    let bar = Rect::new(pad.x0, bar_y1 - r.poly_width, out_n.gates[0].x1, bar_y1);
    poly(c, Rect::new(pad.x0, bar.y0, pad.x1, pad.y1));
    poly(c, bar);
    for g in [p2.gates[0], out_n.gates[0]] {
        if g.y0 > bar.y0 {
            poly(c, Rect::new(g.x0, bar.y0, g.x1, g.y0 + r.endcap));
        }
    }

    // Bus over the source straps, from in_n's drain to the contact
    let sources = p1.columns.iter().step_by(2).map(|col| m1(col).y1).max().unwrap();
    let drain = m1(&inp.n.columns[1]);
    let bus = Rect::new(drain.x0, sources + r.m1_space, cont.x1, sources + r.m1_space + r.m1_width);
    c.metal(net, "Metal1", bus);
    for col in [&inp.n.columns[1]].into_iter().chain(p1.columns.iter().skip(1).step_by(2)) {
        let m = m1(col);
        c.metal(net, "Metal1", Rect::new(m.x0, m.y0.min(bus.y0), m.x1, m.y1.max(bus.y1)));
    }
    c.metal(net, "Metal1", Rect::new(cont.x0, cont.y0 - r.m1_endcap, cont.x1, bus.y1));
    Ok(())
}

/// out_n NW_d right of the island at x, its channel above the VDDL band, drain on Y at the left and
/// source at the right, on a jumper to VSS past it. Its Activ and the jumper.
fn output_nmos(c: &mut Cell, t: &Template, dev: &Device, x: i64) -> Result<(Placed, Rect)> {
    let r = &t.rules;
    let name = c.name.clone();
    let y0 = t.keepout.1 - r.act_enc_cnt;
    let (least, most) = (r.cnt + 2 * r.act_enc_cnt, t.nwell_y0 - r.nwell_to_lv_nactiv - y0);
    if dev.w < least || dev.w > most {
        return fail!("{name}: Xout_n w = {} nm; the generator draws it from {least} to {most} nm", dev.w);
    }
    let window = Some((t.keepout.1, y0 + dev.w));
    let n = mos::place(c, r, dev, x, y0, &[window, window], &["Y", "VSS"])?;
    let line = jumper(c, t, n.activ.x1 + r.polycnt_to_act.max(r.poly_to_activ + r.poly_enc_cnt), &n.columns[1]);
    Ok((n, line))
}

/// Y: Metal1 from out_p's drain over the tie to out_n's drain, M1_b above the tie's strap and
/// out_n's source; the pin strip up from it on the Metal2 track nearest out_n's drain, over two
/// track crossings.
fn y_output(c: &mut Cell, t: &Template, isl: &Pair, out_n: &Placed) -> Result<()> {
    let r = &t.rules;
    let name = c.name.clone();
    let (pd, nd) = (m1(&isl.second.columns[1]), m1(&out_n.columns[0]));
    let tie = isl.straps.last().unwrap();
    let y0 = tie.y1.max(m1(&out_n.columns[1]).y1) + r.m1_space;
    let half = t.landing();
    let track = t.track_near((nd.x0 + nd.x1) / 2);
    let link = Rect::new(pd.x0, y0, nd.x1.max(track + half), y0 + r.m1_width);
    c.metal("Y", "Metal1", link);
    for d in [pd, nd] {
        c.metal("Y", "Metal1", Rect::new(d.x0, d.y0.min(link.y0), d.x1, d.y1.max(link.y1)));
    }
    let ys: Vec<i64> = t.pin_track_ys().into_iter().filter(|k| k - half >= link.y0).collect();
    if ys.len() < 2 {
        return fail!("{name}: fewer than two pin tracks above Y's Metal1");
    }
    c.metal("Y", "Metal1", Rect::new(track - half, link.y0, track + half, ys[1] + half));
    c.label("Y", "Metal1", Point::new(track, ys[0]))
}

/// ls_hl_x1: A on VDDH to Y on VDDL. in_n in the island column's left margin; in_p's fingers, out_p
/// and the tie in one VDDL island; out_n in the right margin. Each device stands in the oxide its
/// model names: ThickGateOx open over out_p, the tie and out_n, and over in_n and in_p where they
/// are sg13_lv.
pub fn ls_hl_x1(ctx: &Ctx) -> Result<Cell> {
    let (t, r) = (&ctx.tpl, &ctx.tpl.rules);
    let name = "ls_hl_x1";
    let s = ctx.schematic(name)?;
    let d = devices(name, &s)?;
    let mut c = new_cell(name, t, &[("A", Direction::Input), ("Y", Direction::Output)]);

    // DEVICES
    let inp = input_nmos(&mut c, t, d.in_n, d.a_n)?;
    let x0 = (t.remnant + t.nw_b1).max(inp.n.activ.x1 + inp.to_island);
    let room = r.polycnt_to_act.max(r.m1_space - (r.act_enc_cnt - r.m1_endcap));
    let isl = pair(&mut c, t, d.in_p, d.out_p, x0, 2 * room + r.cnt, (d.a_n, "Y"))?;
    let (out_n, line) = output_nmos(&mut c, t, d.out_n, isl.nwell.x1 + r.nwell_to_lv_nactiv)?;

    // NETS
    a_input(&mut c, t, &inp, &isl)?;
    a_n(&mut c, t, d.a_n, &inp, &isl, &out_n)?;
    y_output(&mut c, t, &isl, &out_n)?;

    // OXIDE AND FRAME
    // Holes closer than TGO_f join into one
    let margin_y = r.tgo_to_activ.max(r.tgo_to_gate);
    let a = out_n.activ;
    let output = isl.hole.union(&Rect::new(a.x0 - r.tgo_to_activ, a.y0 - margin_y, a.x1 + r.tgo_to_activ, a.y1 + margin_y));
    let mut holes: Vec<Rect> = vec![];
    for h in inp.hole.into_iter().chain([output]) {
        match holes.last_mut() {
            Some(last) if h.x0 - last.x1 < r.tgo_width => *last = last.union(&h),
            _ => holes.push(h),
        }
    }
    for h in &holes {
        if h.y0 + t.tgo_overhang < r.tgo_width || t.h + t.tgo_overhang - h.y1 < r.tgo_width {
            return fail!("{name}: the ThickGateOx over or under the hole at x = {} nm is narrower than TGO_f", h.x0);
        }
    }
    let right = (output.x1 + r.tgo_width - t.tgo_overhang).max(line.x1 + r.poly_space);
    finish_holes(&mut c, t, right, (t.remnant, isl.column.1), &holes, None)?;
    Ok(c)
}
