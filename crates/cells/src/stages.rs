use geom::{fail, Cell, Direction, Point, PortUse, Rect, Result, Shape};

use crate::island::{island, Island};
use crate::mos::{self, Column, Kind, Placed, Spec, Stand};
use crate::schematic::{self, Device, Schematic};
use crate::template::{Rules, Template};

/// A Metal1 pin strip on a Metal2 track: wide enough for a Via1 with V1_c on both sides, and
/// covering the x range `cover` of the metal it joins.
pub(crate) fn strip_x(t: &Template, track: i64, cover: (i64, i64)) -> (i64, i64) {
    let half = t.landing();
    (cover.0.min(track - half), cover.1.max(track + half))
}

/// The Metal2 track nearest to x inside a cell of width w.
pub(crate) fn nearest_track(t: &Template, w: i64, x: i64) -> Result<i64> {
    match t.m2_tracks(w).last() {
        Some(&last) => Ok(t.track_near(x).min(last)),
        None => fail!("a cell {w} nm wide holds no Metal2 track"),
    }
}

/// An inverter's devices at x, drawn as in hv_inv_x1.
pub(crate) struct Inverter {
    pub n: mos::Placed,
    pub p: mos::Placed,
    /// The output strip over both drains
    pub out: Rect,
    /// The Metal2 track the output strip covers
    pub track: i64,
}

/// The NMOS and PMOS at x, one gate over the other: the NMOS takes its source contact below the
/// VDDL band (none where `shared_source`, its Activ joining the one before) and its drain contact
/// above it, a narrow one its channel above the band and its source stepped down across it; the
/// PMOS's top edge lies pSD_i1 inside the pSD band and its source takes one contact at the top. Rail
/// straps, the poly bridge between the gates, and the output strip on net `out` over both drains and
/// the Metal2 track beside them; no labels.
pub(crate) fn inverter(c: &mut Cell, t: &Template, mn: &schematic::Device, mp: &schematic::Device, x: i64, out: &str, shared_source: bool) -> Result<Inverter> {
    let r = &t.rules;
    let name = c.name.clone();
    let n_y0 = t.nactiv_y0;
    if n_y0 + mn.w > t.nactiv_y1 {
        return fail!("{name}: X{} w = {} nm does not fit under the NWell band (N+ Activ y {n_y0} to {})", mn.name, mn.w, t.nactiv_y1);
    }
    let channel = nmos_channel(&name, t, mn)?;
    let source = channel.source(t, !shared_source);
    let n_specs = [
        Spec { window: if shared_source { None } else { Some((n_y0, t.keepout.0)) }, net: "VSS", stand: source },
        Spec { window: Some((t.keepout.1, channel.y1)), net: out, stand: Stand::Near },
    ];
    let n = mos::place_columns(c, r, mn, x, channel.y0, &n_specs)?;
    let p_y1 = t.pactiv_y1;
    let p_y0 = pmos_y0(&name, t, mp)?;
    let top_cont = (p_y1 - r.act_enc_cnt - r.cnt, p_y1);
    let p_specs = [
        Spec { window: Some(top_cont), net: "VDDH", stand: source.matched() },
        Spec { window: Some((p_y0, p_y1)), net: out, stand: Stand::Near },
    ];
    let p = mos::place_columns(c, r, mp, x, p_y0, &p_specs)?;

    if !shared_source {
        let ns = n.columns[0].m1.unwrap();
        c.metal("VSS", "Metal1", Rect::new(ns.x0, 0, ns.x1, ns.y1));
    }
    let ps = p.columns[0].m1.unwrap();
    c.metal("VDDH", "Metal1", Rect::new(ps.x0, ps.y0, ps.x1, t.h));
    let (ng, pg) = (n.gates[0], p.gates[0]);
    c.rect("GatPoly.drawing", Rect::new(ng.x0.max(pg.x0), ng.y1 - r.endcap, ng.x1.min(pg.x1), pg.y0 + r.endcap));

    let (nd, pd) = (n.columns[1].m1.unwrap(), p.columns[1].m1.unwrap());
    let cover = (nd.x0.min(pd.x0), nd.x1.max(pd.x1));
    let track = t.track_near((cover.0 + cover.1) / 2);
    let (yx0, yx1) = strip_x(t, track, cover);
    if yx0 - ps.x1 < r.m1_space {
        return fail!("{name}: the output strip is closer than M1_b to X{}'s source", mp.name);
    }
    let out_strip = Rect::new(yx0, nd.y0, yx1, pd.y1);
    c.metal(out, "Metal1", out_strip);
    Ok(Inverter { n, p, out: out_strip, track })
}

/// An inverter of several fingers, drawn by `fingers`.
pub(crate) struct Fingers {
    pub n: Placed,
    pub p: Placed,
    /// The output strip between the NMOS drains' join and the PMOS drains' join
    pub out: Rect,
    /// The Metal2 track the output strip covers
    pub track: i64,
    /// GatPoly from each NMOS gate to the PMOS gate over it
    pub bridges: Vec<Rect>,
    /// GatPoly across the bridges, Gat_d above the NMOS Activ
    pub bar: Rect,
}

/// An inverter of as many PMOS fingers as NMOS fingers at x: the NMOS on the row's N+ edge, or above
/// the VDDL band where its fingers are narrow, the PMOS at the top of the band, gate over gate,
/// columns alternating from a source at the left (without contacts where `shared_source`, its Activ
/// joining the one before). The NMOS takes source contacts below the VDDL band, stepped down to them
/// where narrow, and drain contacts above it, the PMOS one source contact at the top. Sources
/// are strapped to the rails, drains joined on Metal1, and the output strip on net `out` runs from
/// join to join on the Metal2 track nearest their middle; no labels.
/// Where the gates differ in length the two pitches differ too, so the PMOS is shifted by half the
/// drift over all fingers and the middle finger's gates stand centred over each other.
pub(crate) fn fingers(c: &mut Cell, t: &Template, mn: &Device, mp: &Device, x: i64, out: &str, shared_source: bool) -> Result<Fingers> {
    let r = &t.rules;
    let name = c.name.clone();
    if mn.ng != mp.ng {
        return fail!("{name}: X{} has {} fingers and X{} {}; an inverter stage stands one PMOS finger over each NMOS finger", mn.name, mn.ng, mp.name, mp.ng);
    }
    let count = mn.ng.max(1);
    let channel = nmos_channel(&name, t, mn)?;
    let p_y1 = t.pactiv_y1;
    let p_y0 = p_y1 - mp.w / count;
    if p_y0 < t.pactiv_y0 {
        return fail!("{name}: X{} has fingers of {} nm; the row draws PMOS fingers up to {} nm", mp.name, mp.w / count, p_y1 - t.pactiv_y0);
    }

    // Sources at even columns, the PMOS spaced as the NMOS below
    let top_cont = (p_y1 - r.act_enc_cnt - r.cnt, p_y1);
    let mut n_specs = vec![];
    let mut p_specs = vec![];
    for k in 0..=count {
        if k % 2 == 0 {
            let stand = channel.source(t, k > 0 || !shared_source);
            let (n_window, p_window) = if k == 0 && shared_source { (None, None) } else { (Some((t.nactiv_y0, t.keepout.0)), Some(top_cont)) };
            n_specs.push(Spec { window: n_window, net: "VSS", stand });
            p_specs.push(Spec { window: p_window, net: "VDDH", stand: stand.matched() });
        } else {
            n_specs.push(Spec { window: Some((t.keepout.1, channel.y1)), net: out, stand: Stand::Near });
            p_specs.push(Spec { window: Some((p_y0, p_y1)), net: out, stand: Stand::Near });
        }
    }
    let n = mos::place_columns(c, r, mn, x, channel.y0, &n_specs)?;
    let p = mos::place_columns(c, r, mp, x + pmos_shift(mn, mp), p_y0, &p_specs)?;

    // Gate over gate, and the bar across
    let mut bridges = vec![];
    for (k, (ng, pg)) in n.gates.iter().zip(&p.gates).enumerate() {
        let (x0, x1) = (ng.x0.max(pg.x0), ng.x1.min(pg.x1));
        if x1 - x0 < r.poly_width {
            return fail!("{name}: over {count} fingers X{}'s gates drift from X{}'s; finger {} overlaps by {} nm, under Gat_a", mp.name, mn.name, k + 1, x1 - x0);
        }
        let bridge = Rect::new(x0, ng.y1 - r.endcap, x1, pg.y0 + r.endcap);
        poly(c, bridge);
        bridges.push(bridge);
    }
    let bar_y0 = n.activ.y1 + r.poly_to_activ;
    let bar = Rect::new(bridges[0].x0, bar_y0, bridges.last().unwrap().x1, bar_y0 + r.poly_width);
    poly(c, bar);

    // Sources to the rails
    for col in n.columns.iter().step_by(2).filter(|col| col.m1.is_some()) {
        to_vss(c, col);
    }
    for col in p.columns.iter().step_by(2).filter(|col| col.m1.is_some()) {
        to_vddh(c, t, col);
    }

    // Drains: NMOS joined at their top contacts, PMOS at their bottom ones or M1_b under the sources
    let n_drains: Vec<Rect> = n.columns.iter().skip(1).step_by(2).map(m1).collect();
    let p_drains: Vec<Rect> = p.columns.iter().skip(1).step_by(2).map(m1).collect();
    let (nd, pd) = (n_drains[0], p_drains[0]);
    let n_join = Rect::new(nd.x0, nd.y1 - r.m1_width, n_drains.last().unwrap().x1, nd.y1);
    let join_y0 = pd.y0.min(top_cont.0 - r.m1_space - r.m1_width);
    let p_join = Rect::new(pd.x0, join_y0, p_drains.last().unwrap().x1, join_y0 + r.m1_width);
    let inner = (n_join.x0.max(p_join.x0), n_join.x1.min(p_join.x1));
    let (strip_y, cover) = if n_drains.len() == 1 {
        ((nd.y0, pd.y1), Some((nd.x0.min(pd.x0), nd.x1.max(pd.x1))))
    } else {
        c.metal(out, "Metal1", n_join);
        c.metal(out, "Metal1", p_join);
        for d in p_drains.iter().filter(|d| d.y0 > join_y0) {
            c.metal(out, "Metal1", Rect::new(d.x0, join_y0, d.x1, d.y1));
        }
        ((nd.y0, p_join.y1), None)
    };
    let middle = cover.unwrap_or(inner);
    let track = t.track_near((middle.0 + middle.1) / 2);
    let (sx0, sx1) = strip_x(t, track, cover.unwrap_or((track, track)));
    let strip = Rect::new(sx0, strip_y.0, sx1, strip_y.1);
    if cover.is_none() && (sx0 < inner.0 || sx1 > inner.1) {
        return fail!("{name}: no Metal2 track lies between X{}'s first and last drains", mn.name);
    }

    // The strip keeps M1_b from the sources and their straps
    let n_sources = n.columns.iter().step_by(2).filter_map(|col| col.m1).map(|m| Rect::new(m.x0, 0, m.x1, m.y1));
    let p_sources = p.columns.iter().step_by(2).filter_map(|col| col.m1).map(|m| Rect::new(m.x0, m.y0, m.x1, t.h));
    for source in n_sources.chain(p_sources) {
        let dx = (source.x0 - strip.x1).max(strip.x0 - source.x1);
        let dy = (source.y0 - strip.y1).max(strip.y0 - source.y1);
        if dx < r.m1_space && dy < r.m1_space {
            return fail!("{name}: the output strip of X{} and X{} is closer than M1_b to a source", mn.name, mp.name);
        }
    }
    c.metal(out, "Metal1", strip);
    Ok(Fingers { n, p, out: strip, track, bridges, bar })
}

/// How far right of the NMOS `fingers` draws the PMOS: half the drift of the gates over all fingers,
/// on the 5 nm grid.
pub(crate) fn pmos_shift(mn: &Device, mp: &Device) -> i64 {
    (mn.l - mp.l) * mn.ng.max(1) / 10 * 5
}

/// The lower edge of a one-finger PMOS at the top of the band.
pub(crate) fn pmos_y0(name: &str, t: &Template, dev: &Device) -> Result<i64> {
    let p_y0 = t.pactiv_y1 - dev.w;
    if p_y0 < t.pactiv_y0 {
        return fail!("{name}: X{} w = {} nm does not fit in the band (P+ Activ y {} to {})", dev.name, dev.w, t.pactiv_y0, t.pactiv_y1);
    }
    Ok(p_y0)
}

/// A buffer's first inverter, mid_n over mid_p, read from the schematic.
pub(crate) fn small_inverter<'a>(name: &str, s: &'a Schematic) -> Result<(&'a Device, &'a Device)> {
    let (mid_n, mid_p) = (s.device("mid_n")?, s.device("mid_p")?);
    expect_kind(name, mid_n, Kind::HvNmos)?;
    expect_kind(name, mid_p, Kind::HvPmos)?;
    if mid_n.ng != 1 || mid_p.ng != 1 {
        return fail!("{name}: the generator draws Xmid_n and Xmid_p in one finger each");
    }
    Ok((mid_n, mid_p))
}

/// A small inverter and an inverter of fingers on its source column, drawn by `buffer`.
pub(crate) struct Buffer {
    pub n: Placed,
    pub p: Placed,
    /// GatPoly from the small NMOS's gate to the small PMOS's gate
    pub bridge: Rect,
    /// The middle net's Metal1 from the small drains across the small gate to its contact
    pub across: Rect,
    pub out: Fingers,
}

/// How far right of the small NMOS `buffer` draws the small PMOS.
pub(crate) fn buffer_drift(small: (&Device, &Device), out: (&Device, &Device)) -> i64 {
    small.0.l - small.1.l + pmos_shift(out.0, out.1)
}

/// The small NMOS at x, drain first, and on its source column the second inverter's fingers, drawn
/// by `fingers`; the small PMOS ends on the fingers' first PMOS source column, `buffer_drift` right
/// of its NMOS, each Activ stepped where the widths differ. A narrow small NMOS steps its source
/// column down to the contacts that the fingers share. The middle net `nets.0` runs on Metal1
/// from both small drains across the small gate to a contact on the fingers' bar; the output strip
/// is on `nets.1`. No labels.
pub(crate) fn buffer(c: &mut Cell, t: &Template, small: (&Device, &Device), out: (&Device, &Device), x: i64, nets: (&str, &str)) -> Result<Buffer> {
    let r = &t.rules;
    let name = c.name.clone();
    let (mid, y) = nets;

    // Small NMOS, the fingers on its source column, then the small PMOS; the small PMOS's width is
    // judged before anything is drawn
    pmos_y0(&name, t, small.1)?;
    let (mn, source) = small_nmos(c, t, small.0, x, mid)?;
    let out = fingers(c, t, out.0, out.1, mn.columns[1].x0 - r.act_enc_cnt, y, true)?;
    let (mp, bridge) = small_pmos(c, t, small, (&mn, source), (&out.n, &out.p), mid)?;

    // Middle net: from both drains across the small gate to a contact on the fingers' bar, its pad
    // drawn out to the first bridge and down over the first NMOS gate so that no notch is left
    // between them. Where the small NMOS's Activ rises above the bar, only the part over that gate
    // goes down, since the small NMOS's Activ ends Gat_d before it.
    let (cont, pad) = poly_contact(c, t, mn.gates[0].x1 + r.poly_space + r.poly_enc_cnt, (out.bar.y0 + r.poly_enc_cnt).max(mn.activ.y1 + r.polycnt_to_act));
    let first = out.bridges[0];
    if mn.activ.y1 + r.poly_to_activ > out.bar.y0 {
        if pad.x1 < first.x0 {
            poly(c, Rect::new(pad.x0, pad.y0, first.x0, pad.y1));
        }
        let gate = out.n.gates[0];
        if gate.x0 < first.x0 {
            poly(c, Rect::new(gate.x0, out.bar.y0, first.x0, pad.y1));
        }
    } else if pad.x1 < first.x0 {
        poly(c, Rect::new(pad.x0, pad.y0.min(out.bar.y0), first.x0, pad.y1));
    }
    let (nd, pd) = (m1(&mn.columns[0]), m1(&mp.columns[0]));
    let across = Rect::new(nd.x0.min(pd.x0), cont.y0, cont.x1 + r.m1_endcap, cont.y1);
    let drain = m1(&out.n.columns[1]).x0.min(m1(&out.p.columns[1]).x0);
    if across.x1 + r.m1_space > out.out.x0.min(drain) {
        return fail!("{name}: {mid}'s contact is closer than M1_b to {y}");
    }
    c.metal(mid, "Metal1", Rect::new(nd.x0, nd.y0, nd.x1, cont.y1));
    c.metal(mid, "Metal1", Rect::new(pd.x0, cont.y0, pd.x1, pd.y1));
    c.metal(mid, "Metal1", across);
    Ok(Buffer { n: mn, p: mp, bridge, across, out })
}

/// A small inverter's NMOS at x, drain first on `mid`; the next stage stands on its source column,
/// at that column's x less Cnt_c. With it, how the source column stands.
pub(crate) fn small_nmos(c: &mut Cell, t: &Template, dev: &Device, x: i64, mid: &str) -> Result<(Placed, Stand)> {
    let r = &t.rules;
    let channel = nmos_channel(&c.name.clone(), t, dev)?;
    let source = channel.source(t, true);
    let specs = [
        Spec { window: Some((t.keepout.1, channel.y1)), net: mid, stand: Stand::Near },
        Spec { window: Some((t.nactiv_y0, t.keepout.0)), net: "VSS", stand: source },
    ];
    Ok((mos::place_columns(c, r, dev, x, channel.y0, &specs)?, source))
}

/// The small inverter's PMOS, drain first on `mid`, ending on the first PMOS source column of `next`,
/// the stage drawn on the small NMOS's source column; each Activ stepped where the widths differ,
/// both sources strapped to the rails and the gates bridged. With it, the bridge.
pub(crate) fn small_pmos(c: &mut Cell, t: &Template, small: (&Device, &Device), mn: (&Placed, Stand), next: (&Placed, &Placed), mid: &str) -> Result<(Placed, Rect)> {
    let r = &t.rules;
    let name = c.name.clone();
    let ((mid_n, mid_p), (mn, source)) = (small, mn);
    let p_y1 = t.pactiv_y1;
    let p_y0 = pmos_y0(&name, t, mid_p)?;
    let pitch = r.cnt + r.cnt_to_gate + source.to_gate(r) + mid_p.l;
    let specs = [
        Spec { window: Some((p_y0, p_y1)), net: mid, stand: Stand::Near },
        Spec { window: Some((p_y1 - r.act_enc_cnt - r.cnt, p_y1)), net: "VDDH", stand: source.matched() },
    ];
    let mp = mos::place_columns(c, r, mid_p, next.1.columns[0].x0 - r.act_enc_cnt - pitch, p_y0, &specs)?;
    step_chain(c, r, &[mn, next.0])?;
    step_chain(c, r, &[&mp, next.1])?;
    to_vss(c, &mn.columns[1]);
    to_vddh(c, t, &mp.columns[1]);
    let (gn, gp) = (mn.gates[0], mp.gates[0]);
    let bridge = Rect::new(gn.x0.max(gp.x0), gn.y1 - r.endcap, gn.x1.min(gp.x1), gp.y0 + r.endcap);
    if bridge.width() < r.poly_width {
        return fail!("{name}: X{}'s and X{}'s gates overlap by {} nm, under Gat_a", mid_n.name, mid_p.name, bridge.width());
    }
    poly(c, bridge);
    Ok((mp, bridge))
}

/// A two-input NOR, drawn by `nor`; each pair is (outer input's device, inner input's device).
pub(crate) struct Nor {
    pub n: (Placed, Placed),
    pub p: (Placed, Placed),
    /// GatPoly from each NMOS gate to the PMOS gate over it
    pub bridges: (Rect, Rect),
    /// The output's Metal1 from the NMOS drain across the inner gate to the output strip
    pub across: Rect,
    /// The output strip from `across` up to the PMOS drain
    pub out: Rect,
    /// The Metal2 track the output strip covers
    pub track: i64,
}

/// How far right of the NMOS `nor` draws the PMOS: where the gates differ in length the pitches
/// differ too, and the shift puts the middle of the two gate pairs over each other, on the 5 nm grid.
pub(crate) fn nor_shift(outer: (&Device, &Device), inner: (&Device, &Device)) -> i64 {
    (3 * (outer.0.l - outer.1.l) + inner.0.l - inner.1.l) / 20 * 5
}

/// A two-input NOR at x, one Activ a row. The NMOS stand in parallel on one output column: source,
/// outer gate, output, inner gate, source. The PMOS stand in series over them: the outer input's
/// PMOS at VDDH, the series node bare between the gates, the inner input's PMOS at the output. The
/// first source column takes no contacts where `shared_source`, its Activ joining the one before.
/// Sources are strapped to the rails and each gate bridged to the gate over it. The output `out` runs
/// on Metal1 from the NMOS drain across the inner gate at the drain's height to a Metal2 track at the
/// PMOS drain, and up that track to it, leaving room for a gate contact centred on the inner bridge;
/// no gate contacts, no labels.
pub(crate) fn nor(c: &mut Cell, t: &Template, outer: (&Device, &Device), inner: (&Device, &Device), x: i64, out: &str, shared_source: bool) -> Result<Nor> {
    let r = &t.rules;
    let name = c.name.clone();
    for dev in [outer.0, inner.0, outer.1, inner.1] {
        if dev.ng != 1 {
            return fail!("{name}: X{} has {} fingers; the NOR stage draws one a device", dev.name, dev.ng);
        }
    }
    let channel = nmos_channel(&name, t, outer.0)?;
    if nmos_channel(&name, t, inner.0)? != channel {
        return fail!("{name}: X{} and X{} need one width to share their Activ", outer.0.name, inner.0.name);
    }
    let p_y0 = pmos_y0(&name, t, outer.1)?;
    if pmos_y0(&name, t, inner.1)? != p_y0 {
        return fail!("{name}: X{} and X{} need one width to share their Activ", outer.1.name, inner.1.name);
    }
    let p_y1 = t.pactiv_y1;
    let terminals = |dev: &Device| [dev.nets[0].clone(), dev.nets[2].clone()];
    let Some(series) = terminals(outer.1).into_iter().find(|net| terminals(inner.1).iter().any(|other| other.eq_ignore_ascii_case(net))) else {
        return fail!("{name}: X{} and X{} share no source or drain, and the NOR draws them in series", outer.1.name, inner.1.name);
    };

    // NMOS in parallel on the output column
    let (first, last) = (channel.source(t, !shared_source), channel.source(t, true));
    let sources = Some((t.nactiv_y0, t.keepout.0));
    let drain = Spec { window: Some((t.keepout.1, channel.y1)), net: out, stand: Stand::Near };
    let n_specs = [Spec { window: if shared_source { None } else { sources }, net: "VSS", stand: first }, drain];
    let n_outer = mos::place_columns(c, r, outer.0, x, channel.y0, &n_specs)?;
    let n_specs = [Spec { window: None, ..drain }, Spec { window: sources, net: "VSS", stand: last }];
    let n_inner = mos::place_columns(c, r, inner.0, n_outer.columns[1].x0 - r.act_enc_cnt, channel.y0, &n_specs)?;

    // PMOS in series, the node between them without contacts
    let top_cont = Some((p_y1 - r.act_enc_cnt - r.cnt, p_y1));
    let node = Spec { window: None, net: &series, stand: Stand::Near };
    let p_specs = [Spec { window: if shared_source { None } else { top_cont }, net: "VDDH", stand: first.matched() }, node];
    let p_outer = mos::place_columns(c, r, outer.1, x + nor_shift(outer, inner), p_y0, &p_specs)?;
    let p_specs = [node, Spec { window: Some((p_y0, p_y1)), net: out, stand: last.matched() }];
    let p_inner = mos::place_columns(c, r, inner.1, p_outer.columns[1].x0 - r.act_enc_cnt, p_y0, &p_specs)?;

    // Gate over gate
    let mut bridges = vec![];
    for (n, p, pair) in [(&n_outer, &p_outer, outer), (&n_inner, &p_inner, inner)] {
        let (ng, pg) = (n.gates[0], p.gates[0]);
        let (x0, x1) = (ng.x0.max(pg.x0), ng.x1.min(pg.x1));
        if x1 - x0 < r.poly_width {
            return fail!("{name}: X{}'s gate drifts from X{}'s; they overlap by {} nm, under Gat_a", pair.1.name, pair.0.name, x1 - x0);
        }
        let bridge = Rect::new(x0, ng.y1 - r.endcap, x1, pg.y0 + r.endcap);
        poly(c, bridge);
        bridges.push(bridge);
    }

    // Sources to the rails
    if !shared_source {
        to_vss(c, &n_outer.columns[0]);
        to_vddh(c, t, &p_outer.columns[0]);
    }
    to_vss(c, &n_inner.columns[1]);

    // Output: across the inner gate, then up the track nearest the PMOS drain, or the first one right
    // of it that leaves M1_b to a contact centred on the inner bridge. Where the strip misses the
    // drain, Metal1 the drain's height joins them, since a thinner jog leaves a notch under M1_b.
    let (nd, pd) = (m1(&n_outer.columns[1]), m1(&p_inner.columns[1]));
    let half = t.landing();
    let centre = (bridges[1].x0 + bridges[1].x1) / 2;
    let clear = centre + r.cnt / 2 + r.m1_endcap + r.m1_space + half;
    let track = t.track_near((pd.x0 + pd.x1) / 2);
    let track = if track >= clear { track } else { t.m2_offset + (clear - t.m2_offset + t.m2_pitch - 1).div_euclid(t.m2_pitch) * t.m2_pitch };
    let (sx0, sx1) = strip_x(t, track, (track, track));
    let across = Rect::new(nd.x0, nd.y0, sx1, nd.y0 + r.m1_width);
    let strip = Rect::new(sx0, nd.y0, sx1, pd.y1);
    c.metal(out, "Metal1", across);
    c.metal(out, "Metal1", strip);
    if sx0 >= pd.x1 {
        c.metal(out, "Metal1", Rect::new(pd.x0, pd.y0, sx1, pd.y1));
    }
    Ok(Nor { n: (n_outer, n_inner), p: (p_outer, p_inner), bridges: (bridges[0], bridges[1]), across, out: strip, track })
}

pub(crate) fn expect_kind(cell: &str, dev: &schematic::Device, kind: Kind) -> Result<()> {
    if Kind::of(&dev.model)? != kind {
        return fail!("{cell}: X{} is {}, and the generator draws it as {kind:?}", dev.name, dev.model);
    }
    Ok(())
}

pub(crate) fn poly(c: &mut Cell, r: Rect) {
    c.rect("GatPoly.drawing", r);
}

/// A contact on GatPoly with its lower left corner at (x, y), in a pad of Cnt_d around it.
pub(crate) fn poly_contact(c: &mut Cell, t: &Template, x: i64, y: i64) -> (Rect, Rect) {
    let r = &t.rules;
    let cont = Rect::new(x, y, x + r.cnt, y + r.cnt);
    let pad = cont.grown(r.poly_enc_cnt);
    c.rect("Cont.drawing", cont);
    poly(c, pad);
    (cont, pad)
}

/// Redraw one rectangle of Activ.
pub(crate) fn reshape(c: &mut Cell, from: Rect, to: Rect) -> Result<()> {
    match c.shapes.iter_mut().find(|(layer, shape)| layer == "Activ.drawing" && *shape == Shape::Rect(from)) {
        Some((_, shape)) => {
            *shape = Shape::Rect(to);
            Ok(())
        }
        None => fail!("{}: no Activ at ({}, {}; {}, {}) nm to redraw", c.name, from.x0, from.y0, from.x1, from.y1),
    }
}

/// Redraw the Activ of a chain of devices that share columns and one edge, top-aligned PMOS or
/// bottom-aligned NMOS, left to right: beside a narrower neighbour a device's Activ ends Gat_d short
/// of that neighbour's gate, which still covers the shared column, since Gat_d is less than Cnt_f; it
/// keeps Act_c beyond its own gate.
pub(crate) fn step_chain(c: &mut Cell, r: &Rules, chain: &[&Placed]) -> Result<()> {
    let narrower = |a: &Placed, b: &Rect| a.activ.y0 > b.y0 || a.activ.y1 < b.y1;
    for (i, device) in chain.iter().enumerate() {
        let mut activ = device.activ;
        if let Some(left) = i.checked_sub(1).map(|j| chain[j]) {
            if narrower(left, &activ) {
                activ.x0 = left.gates.last().unwrap().x1 + r.poly_to_activ;
            }
        }
        if let Some(right) = chain.get(i + 1) {
            if narrower(right, &activ) {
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

pub(crate) fn m1(col: &Column) -> Rect {
    col.m1.expect("a column placed with a contact window has Metal1")
}

pub(crate) fn to_vss(c: &mut Cell, col: &Column) {
    let m = m1(col);
    c.metal("VSS", "Metal1", Rect::new(m.x0, 0, m.x1, m.y1));
}

pub(crate) fn to_vddh(c: &mut Cell, t: &Template, col: &Column) {
    let m = m1(col);
    c.metal("VDDH", "Metal1", Rect::new(m.x0, m.y0, m.x1, t.h));
}

pub(crate) fn new_cell(name: &str, t: &Template, signals: &[(&str, Direction)]) -> Cell {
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
pub(crate) fn finish(c: &mut Cell, t: &Template, right: i64, column: (i64, i64), hole: Option<Rect>, notch: Option<Rect>) -> Result<()> {
    let holes: Vec<Rect> = hole.into_iter().collect();
    finish_holes(c, t, right, column, &holes, notch)
}

/// The finish of `finish` with ThickGateOx open over each of `holes`, left to right.
pub(crate) fn finish_holes(c: &mut Cell, t: &Template, right: i64, column: (i64, i64), holes: &[Rect], notch: Option<Rect>) -> Result<()> {
    let least = right.max(column.1 + t.remnant);
    c.width = (least + t.site - 1) / t.site * t.site;
    c.metal("VDDL", "Metal1", Rect::new(0, t.vddl.0, c.width, t.vddl.1));
    c.label("VDDL", "Metal1", Point::new(c.width / 2, (t.vddl.0 + t.vddl.1) / 2))?;
    t.frame_holes(c, Some(column), holes, notch)
}

/// Where an NMOS finger's channel lies in y.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub(crate) struct Channel {
    pub y0: i64,
    pub y1: i64,
    /// Above the VDDL band, each source column stepped down across it to its contacts
    pub narrow: bool,
}

impl Channel {
    /// How a source column stands: stepped where it holds contacts, apart where a neighbour's Activ
    /// holds them, so that this device's gates keep Gat_d from that Activ.
    pub fn source(self, t: &Template, contacts: bool) -> Stand {
        match (self.narrow, contacts) {
            (false, _) => Stand::Near,
            (true, true) => Stand::Stepped(t.nactiv_y0),
            (true, false) => Stand::Apart,
        }
    }
}

/// The channel of an NMOS finger: from the row's N+ edge across the VDDL band, contacts on both sides
/// of it; or, narrower, above the band from Cnt_c under its upper edge, down to the kit's least width.
pub(crate) fn nmos_channel(name: &str, t: &Template, dev: &Device) -> Result<Channel> {
    let r = &t.rules;
    let finger = dev.w / dev.ng.max(1);
    let least = mos::least_width(r, Kind::of(&dev.model)?);
    if finger < least {
        return fail!("{name}: X{} has fingers of {finger} nm, under the kit's least {least} nm for {}", dev.name, dev.model);
    }
    let across = (t.keepout.1 + r.cnt + r.act_enc_cnt - t.nactiv_y0, t.nactiv_y1 - t.nactiv_y0);
    if (across.0..=across.1).contains(&finger) {
        return Ok(Channel { y0: t.nactiv_y0, y1: t.nactiv_y0 + finger, narrow: false });
    }
    let narrow_y0 = t.keepout.1 - r.act_enc_cnt;
    let above = (least.max(r.cnt + 2 * r.act_enc_cnt), t.nactiv_y1 - narrow_y0);
    if (above.0..=above.1).contains(&finger) {
        return Ok(Channel { y0: narrow_y0, y1: narrow_y0 + finger, narrow: true });
    }
    fail!(
        "{name}: X{} has fingers of {finger} nm; the row draws NMOS fingers from {} to {} nm above the VDDL band and from {} to {} nm across it",
        dev.name,
        above.0,
        above.1,
        across.0,
        across.1
    )
}

/// A finger of the one-rectangle form only, across the VDDL band.
pub(crate) fn nmos_finger(name: &str, t: &Template, dev: &Device) -> Result<(i64, i64)> {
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

/// A GatPoly jumper with its contacts at x: one under the VDDL band, on VSS Metal1 down to the
/// rail, and one over it, on VSS Metal1 across to `source`. No Metal1 crosses the band, and a
/// thin NMOS's Activ stands too far from the VSS edge for a contact under it.
pub(crate) fn jumper(c: &mut Cell, t: &Template, x: i64, source: &Column) -> Rect {
    let r = &t.rules;
    let below = Rect::new(x, t.keepout.0 - r.cnt, x + r.cnt, t.keepout.0);
    let above = Rect::new(x, t.keepout.1, x + r.cnt, t.keepout.1 + r.cnt);
    c.rect("Cont.drawing", below);
    c.rect("Cont.drawing", above);
    let line = Rect::new(below.x0, below.y0, above.x1, above.y1).grown(r.poly_enc_cnt);
    poly(c, line);
    let s = m1(source);
    c.metal("VSS", "Metal1", Rect::new(below.x0 - r.m1_endcap, 0, below.x1 + r.m1_endcap, below.y1));
    c.metal("VSS", "Metal1", Rect::new((above.x0 - r.m1_endcap).min(s.x0), above.y0, (above.x1 + r.m1_endcap).max(s.x1), above.y1));
    line
}

/// The input stage, thin oxide: in_n in the island column's left margin and in_p in the VDDL island,
/// both in one ThickGateOx hole; A on poly from in_n's gate under the island's Activ to in_p's gate,
/// the inverter's output on Metal1 over the VDDL strap.
pub(crate) struct Input {
    pub(crate) island: Island,
    /// A's poly under the island's Activ, ending at in_p's gate
    pub(crate) lower: Rect,
    /// The output's Metal1 from in_n's drain to in_p's drain
    pub(crate) a_n: Rect,
    pub(crate) hole: Rect,
    pub(crate) pin: Rect,
    /// Metal1 of in_n's source and drain columns
    pub(crate) source: Rect,
    pub(crate) drain: Rect,
}

pub(crate) fn input(c: &mut Cell, t: &Template, s: &Schematic, out: &str) -> Result<Input> {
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
    let jumper = jumper(c, t, jx0, &n.columns[0]);
    let source = m1(&n.columns[0]);
    let above = Rect::new(jx0, t.keepout.1, jx0 + r.cnt, t.keepout.1 + r.cnt);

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
