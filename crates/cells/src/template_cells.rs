use geom::{fail, Cell, Class, Direction, Point, PortUse, Rect, Result};

use crate::island::island;
use crate::mos::{self, Kind};
use crate::stages::{buffer, buffer_drift, expect_kind, finish, input, inverter, m1, nearest_track, new_cell, nor, nor_shift, pmos_y0, poly, poly_contact, small_inverter, small_nmos, small_pmos, strip_x, to_vddh, to_vss};
use crate::template::up5;
use crate::Ctx;

/// hv_inv_x1: Y = !A on VDDH, one sg13_hv_nmos and one sg13_hv_pmos.
pub(crate) fn hv_inv_x1(ctx: &Ctx) -> Result<Cell> {
    hv_inv(ctx, "hv_inv_x1")
}

/// An inverter on VDDH drawn as hv_inv_x1 from the schematic of `name`.
pub(crate) fn hv_inv(ctx: &Ctx, name: &str) -> Result<Cell> {
    let (t, r) = (&ctx.tpl, &ctx.tpl.rules);
    let s = ctx.schematic(name)?;
    let (mn, mp) = (s.device("mn")?, s.device("mp")?);
    expect_kind(name, mn, Kind::HvNmos)?;
    expect_kind(name, mp, Kind::HvPmos)?;
    let mut c = Cell::new(name, 4 * t.site, t.h);
    c.port("A", Direction::Input, PortUse::Signal);
    c.port("Y", Direction::Output, PortUse::Signal);
    t.frame(&mut c)?;

    let inv = inverter(&mut c, t, mn, mp, t.pactiv_side, "Y", false)?;
    let (n, p) = (&inv.n, &inv.p);
    let right = n.activ.x1.max(p.activ.x1);
    if right + t.pactiv_side > c.width || inv.track >= c.width {
        return fail!("{name}: the devices end at x = {right} nm, closer than {} to the side edge", t.pactiv_side);
    }

    // Input: a contact on the poly bridge, midway, on a strip from the VDDL band's upper edge to M1_b
    // below the PMOS source strap
    let ng = n.gates[0];
    let a_track = nearest_track(t, c.width, ng.x0)?;
    let mid = up5((n.activ.y1 + p.activ.y0 - r.cnt) / 2);
    let pc = Rect::new(a_track - r.cnt / 2, mid, a_track + r.cnt / 2, mid + r.cnt);
    if pc.y0 - n.activ.y1 < r.polycnt_to_act || p.activ.y0 - pc.y1 < r.polycnt_to_act {
        return fail!("{name}: the gate contact is closer than Cnt_e to Activ");
    }
    c.rect("Cont.drawing", pc);
    c.rect("GatPoly.drawing", pc.grown(r.poly_enc_cnt));
    let ps = p.columns[0].m1.unwrap();
    let (ax0, ax1) = strip_x(t, a_track, (pc.x0 - r.m1_endcap, pc.x1 + r.m1_endcap));
    if inv.out.x0 - ax1 < r.m1_space {
        return fail!("{name}: the output strip is closer than M1_b to the input strip");
    }
    let a = Rect::new(ax0, t.keepout.1, ax1, ps.y0 - r.m1_space);
    c.metal("A", "Metal1", a);
    c.label("A", "Metal1", Point::new(a_track, pc.center().y))?;
    c.label("Y", "Metal1", Point::new(inv.track, pc.center().y))?;
    Ok(c)
}

/// hv_tap: the VSS substrate tie and the VDDH NWell tie, both inside the outline; no logic.
pub(crate) fn hv_tap(ctx: &Ctx) -> Result<Cell> {
    let (t, r) = (&ctx.tpl, &ctx.tpl.rules);
    let name = "hv_tap";
    ctx.schematic(name)?;
    let mut c = Cell::new(name, 3 * t.site, t.h);
    c.class = Class::WellTap;
    t.frame(&mut c)?;
    let (x0, x1) = (t.pactiv_side, c.width - t.pactiv_side);
    let conts = |c: &mut Cell, y0: i64, net: &str, strap_to: i64| -> Result<()> {
        let n = (x1 - x0 - 2 * r.act_enc_cnt + r.cnt_space) / (r.cnt + r.cnt_space);
        if n < 1 {
            return fail!("{name}: no contact fits in a tie {} nm wide", x1 - x0);
        }
        let used = n * r.cnt + (n - 1) * r.cnt_space;
        let start = x0 + r.act_enc_cnt + (x1 - x0 - 2 * r.act_enc_cnt - used) / 2 / 5 * 5;
        for i in 0..n {
            let cx = start + i * (r.cnt + r.cnt_space);
            c.rect("Cont.drawing", Rect::new(cx, y0, cx + r.cnt, y0 + r.cnt));
        }
        let last = start + (n - 1) * (r.cnt + r.cnt_space) + r.cnt;
        let (ya, yb) = (y0.min(strap_to), (y0 + r.cnt).max(strap_to));
        c.metal(net, "Metal1", Rect::new(start - r.m1_endcap, ya, last + r.m1_endcap, yb));
        Ok(())
    };
    // Substrate tie: P+ Activ under pSD that starts pSD_b / 2 above the VSS edge, so that the ties of
    // two facing rows keep pSD_b, and the other row's NMOS gates keep pSD_j1.
    let psd_y0 = t.ptap_psd_y0;
    let act_y0 = psd_y0 + t.psd_enc_ptap;
    let cont_y0 = act_y0 + r.act_enc_cnt;
    let act_y1 = cont_y0 + r.cnt + r.act_enc_cnt;
    if cont_y0 + r.cnt > t.keepout.0 {
        return fail!("{name}: the substrate tie's contact reaches the VDDL band");
    }
    c.rect("Activ.drawing", Rect::new(x0, act_y0, x1, act_y1));
    c.rect("pSD.drawing", Rect::new(x0 - t.psd_enc_ptap, psd_y0, x1 + t.psd_enc_ptap, act_y1 + t.psd_enc_ptap));
    conts(&mut c, cont_y0, "VSS", 0)?;
    // NWell tie: N+ Activ from pSD_d1 above the pSD band to the VDDH edge, where a facing tie merges.
    let n_y0 = t.ntie_y0;
    let ncont_y0 = n_y0 + r.act_enc_cnt;
    if ncont_y0 + r.cnt + r.act_enc_cnt > t.h {
        return fail!("{name}: the NWell tie's contact does not fit under the VDDH edge");
    }
    c.rect("Activ.drawing", Rect::new(x0, n_y0, x1, t.h));
    conts(&mut c, ncont_y0, "VDDH", t.h)?;
    Ok(c)
}

/// hv_fill: one site of wells, implant, oxide and rails; no devices.
pub(crate) fn hv_fill(ctx: &Ctx) -> Result<Cell> {
    let t = &ctx.tpl;
    ctx.schematic("hv_fill")?;
    let mut c = Cell::new("hv_fill", t.site, t.h);
    c.class = Class::Spacer;
    t.frame(&mut c)?;
    Ok(c)
}

/// hv_buf_x2: Y = A on VDDH, a small inverter to Y_N and on its source column two fingers of each
/// device to Y.
pub(crate) fn hv_buf_x2(ctx: &Ctx) -> Result<Cell> {
    hv_buf(ctx, "hv_buf_x2")
}

/// A buffer on VDDH drawn as hv_buf_x2 from the schematic of `name`.
pub(crate) fn hv_buf(ctx: &Ctx, name: &str) -> Result<Cell> {
    let (t, r) = (&ctx.tpl, &ctx.tpl.rules);
    let s = ctx.schematic(name)?;
    let small = small_inverter(name, &s)?;
    let out = (s.device("out_n")?, s.device("out_p")?);
    expect_kind(name, out.0, Kind::HvNmos)?;
    expect_kind(name, out.1, Kind::HvPmos)?;
    let mut c = Cell::new(name, t.site, t.h);
    c.port("A", Direction::Input, PortUse::Signal);
    c.port("Y", Direction::Output, PortUse::Signal);
    c.port("VDDH", Direction::Inout, PortUse::Power);
    c.port("VSS", Direction::Inout, PortUse::Ground);

    // Both stages, each Activ NW_c1 inside the band's side edges
    let x = t.pactiv_side + (-buffer_drift(small, out)).max(0);
    let b = buffer(&mut c, t, small, out, x, ("Y_N", "Y"))?;
    let right = b.out.n.activ.x1.max(b.out.p.activ.x1) + t.pactiv_side;
    c.width = (right + t.site - 1) / t.site * t.site;

    // Input: a contact on the bridge midway between Y_N's contact and the small PMOS, or lower where
    // its pad would leave a notch under Gat_b below the PMOS gate, Gat_b short of the fingers' first
    // gate; its strip reaches the first Metal2 track clear of Y_N's drains and runs from above Y_N's
    // Metal1 across the gate to M1_b below the small PMOS's source strap
    let y_n = m1(&b.n.columns[0]).x1.max(m1(&b.p.columns[0]).x1);
    let Some(a_track) = t.m2_tracks(c.width).into_iter().find(|x| x - t.landing() >= y_n + r.m1_space) else {
        return fail!("{name}: no Metal2 track lies M1_b clear of Y_N's drains");
    };
    let gate = b.out.n.gates[0].x0.min(b.out.p.gates[0].x0);
    let x = (a_track - r.cnt / 2).min(gate - r.poly_space - r.poly_enc_cnt - r.cnt);
    let below_pmos = b.p.gates[0].y0 - r.poly_space - r.poly_enc_cnt - r.cnt;
    let (pc, pad) = poly_contact(&mut c, t, x, up5((b.across.y1 + b.p.activ.y0 - r.cnt) / 2).min(below_pmos));
    if pc.x0 - r.m1_endcap - y_n < r.m1_space {
        return fail!("{name}: the gate contact is closer than M1_b to Y_N's drains");
    }
    if b.p.activ.y0 - pc.y1 < r.polycnt_to_act {
        return fail!("{name}: the gate contact is closer than Cnt_e to Xmid_p's Activ");
    }
    if pc.y0 - r.m1_endcap - b.across.y1 < r.m1_space || pad.y0 - (b.across.y1 + r.poly_enc_cnt) < r.poly_space {
        return fail!("{name}: the gate contact comes closer than M1_b or Gat_b to Y_N's contact");
    }
    if pad.x0 > b.bridge.x1 {
        poly(&mut c, Rect::new(b.bridge.x0, pad.y0, pad.x0, pad.y1));
    }
    let (ax0, ax1) = strip_x(t, a_track, (pc.x0 - r.m1_endcap, pc.x1 + r.m1_endcap));
    let drain = m1(&b.out.n.columns[1]).x0.min(m1(&b.out.p.columns[1]).x0);
    if b.out.out.x0.min(drain) - ax1 < r.m1_space {
        return fail!("{name}: the input strip is closer than M1_b to Y");
    }
    let a = Rect::new(ax0, b.across.y1 + r.m1_space, ax1, m1(&b.p.columns[1]).y0 - r.m1_space);
    if a.y1 < pc.y1 + r.m1_endcap {
        return fail!("{name}: the input strip ends under the gate contact's M1_c1");
    }
    c.metal("A", "Metal1", a);
    c.label("A", "Metal1", Point::new(a_track, pc.center().y))?;
    c.label("Y", "Metal1", Point::new(b.out.track, pc.center().y))?;
    t.frame(&mut c)?;
    Ok(c)
}

/// hv_tie: HI = 1 and LO = 0 on VDDH, each device's gate on the other's drain. The NMOS stands
/// source first and the PMOS drain first, so that HI runs down the left side from the PMOS drain to
/// a contact above the NMOS gate, and LO up the right side from the NMOS drain to a contact under
/// the PMOS gate; the gates stay apart.
pub(crate) fn hv_tie(ctx: &Ctx) -> Result<Cell> {
    let (t, r) = (&ctx.tpl, &ctx.tpl.rules);
    let name = "hv_tie";
    let s = ctx.schematic(name)?;
    let (mn, mp) = (s.device("mn")?, s.device("mp")?);
    expect_kind(name, mn, Kind::HvNmos)?;
    expect_kind(name, mp, Kind::HvPmos)?;
    if mn.ng != 1 || mp.ng != 1 {
        return fail!("{name}: the generator draws Xmn and Xmp in one finger each");
    }
    let mut c = Cell::new(name, t.site, t.h);
    c.port("HI", Direction::Output, PortUse::Signal);
    c.port("LO", Direction::Output, PortUse::Signal);
    c.port("VDDH", Direction::Inout, PortUse::Power);
    c.port("VSS", Direction::Inout, PortUse::Ground);

    // Devices
    let x = t.pactiv_side;
    let (n_y0, p_y1) = (t.nactiv_y0, t.pactiv_y1);
    if n_y0 + mn.w > t.nactiv_y1 {
        return fail!("{name}: Xmn w = {} nm does not fit under the NWell band (N+ Activ y {n_y0} to {})", mn.w, t.nactiv_y1);
    }
    let p_y0 = pmos_y0(name, t, mp)?;
    let n = mos::place(&mut c, r, mn, x, n_y0, &[Some((n_y0, t.keepout.0)), Some((t.keepout.1, n_y0 + mn.w))], &["VSS", "LO"])?;
    let top_cont = (p_y1 - r.act_enc_cnt - r.cnt, p_y1);
    let p = mos::place(&mut c, r, mp, x, p_y0, &[Some((p_y0, p_y1)), Some(top_cont)], &["HI", "VDDH"])?;
    to_vss(&mut c, &n.columns[0]);
    to_vddh(&mut c, t, &p.columns[1]);
    let right = n.activ.x1.max(p.activ.x1) + t.pactiv_side;
    c.width = (right + t.site - 1) / t.site * t.site;

    // Gate contacts, each over its own device's outer column
    let (ng, pg) = (n.gates[0], p.gates[0]);
    let clear = r.polycnt_to_act.max(r.poly_to_activ + r.poly_enc_cnt);
    let (n_cont, n_pad) = poly_contact(&mut c, t, n.columns[0].x0, n.activ.y1 + clear);
    poly(&mut c, Rect::new(n_pad.x0, n_pad.y0, ng.x1, n_pad.y1.max(ng.y1)));
    let (p_cont, p_pad) = poly_contact(&mut c, t, p.columns[1].x0, p.activ.y0 - clear - r.cnt);
    poly(&mut c, Rect::new(pg.x0, p_pad.y0.min(pg.y0), p_pad.x1, p_pad.y1));
    if p_pad.y0 - n_pad.y1.max(ng.y1) < r.poly_space {
        return fail!("{name}: the gate contacts are closer than Gat_b");
    }

    // HI: the PMOS drain down to the NMOS gate's contact
    let pd = m1(&p.columns[0]);
    let hi_track = nearest_track(t, c.width, pd.x1)?;
    let (hx0, hx1) = strip_x(t, hi_track, (pd.x0.min(n_cont.x0 - r.m1_endcap), pd.x1.max(n_cont.x1 + r.m1_endcap)));
    let hi = Rect::new(hx0, n_cont.y0, hx1, pd.y1);
    c.metal("HI", "Metal1", hi);

    // LO: the NMOS drain up to the PMOS gate's contact
    let nd = m1(&n.columns[1]);
    let lo_track = nearest_track(t, c.width, nd.x0)?;
    let (lx0, lx1) = strip_x(t, lo_track, (nd.x0.min(p_cont.x0 - r.m1_endcap), nd.x1.max(p_cont.x1 + r.m1_endcap)));
    let lo = Rect::new(lx0, nd.y0, lx1, p_cont.y1);
    if lo.x0 - hi.x1 < r.m1_space {
        return fail!("{name}: the LO strip is closer than M1_b to the HI strip");
    }
    if m1(&p.columns[1]).y0 - lo.y1 < r.m1_space {
        return fail!("{name}: the LO strip is closer than M1_b to Xmp's source");
    }
    c.metal("LO", "Metal1", lo);

    // Labels midway along the stretch both strips share
    let y = up5((hi.y0.max(lo.y0) + hi.y1.min(lo.y1)) / 2);
    c.label("HI", "Metal1", Point::new(hi_track, y))?;
    c.label("LO", "Metal1", Point::new(lo_track, y))?;
    t.frame(&mut c)?;
    Ok(c)
}

/// iso_lo_x1: Y = A & !ISO on VDDH. A small inverter gives A_N, and on its source column a NOR of
/// ISO (outer, its PMOS at VDDH) and A_N (inner, its PMOS at Y). A_N runs from the inverter's drains
/// over ISO's gate to a contact on A_N's bridge above Y's Metal1; A and ISO take contacts on their
/// bridges above A_N, on strips up to M1_b under the shared VDDH column.
pub(crate) fn iso_lo_x1(ctx: &Ctx) -> Result<Cell> {
    let (t, r) = (&ctx.tpl, &ctx.tpl.rules);
    let name = "iso_lo_x1";
    let s = ctx.schematic(name)?;
    let (in_n, in_p) = (s.device("in_n")?, s.device("in_p")?);
    let (n_a, n_iso, p_iso, p_a) = (s.device("n_a")?, s.device("n_iso")?, s.device("p_iso")?, s.device("p_a")?);
    for (dev, kind) in [(in_n, Kind::HvNmos), (n_a, Kind::HvNmos), (n_iso, Kind::HvNmos), (in_p, Kind::HvPmos), (p_a, Kind::HvPmos), (p_iso, Kind::HvPmos)] {
        expect_kind(name, dev, kind)?;
    }
    if in_n.ng != 1 || in_p.ng != 1 {
        return fail!("{name}: the generator draws Xin_n and Xin_p in one finger each");
    }

    // Gates and the series PMOS as the layout joins them
    let a_n = in_n.nets[0].as_str();
    for (dev, pin, net, part) in [(in_n, 1, "A", "gate"), (in_p, 1, "A", "gate"), (in_p, 0, a_n, "drain"), (n_a, 1, a_n, "gate"), (p_a, 1, a_n, "gate"), (n_iso, 1, "ISO", "gate"), (p_iso, 1, "ISO", "gate"), (p_iso, 2, "VDDH", "source"), (p_a, 0, "Y", "drain")] {
        if !dev.nets[pin].eq_ignore_ascii_case(net) {
            return fail!("{name}: X{} has its {part} on {}, where the layout draws {net}", dev.name, dev.nets[pin]);
        }
    }

    let mut c = Cell::new(name, t.site, t.h);
    c.port("A", Direction::Input, PortUse::Signal);
    c.port("ISO", Direction::Input, PortUse::Signal);
    c.port("Y", Direction::Output, PortUse::Signal);
    c.port("VDDH", Direction::Inout, PortUse::Power);
    c.port("VSS", Direction::Inout, PortUse::Ground);

    // Small NMOS, the NOR on its source column, then the small PMOS, each Activ NW_c1 inside the band
    let (outer, inner) = ((n_iso, p_iso), (n_a, p_a));
    let x = t.pactiv_side + (in_p.l - in_n.l - nor_shift(outer, inner)).max(0);
    let (mn, source) = small_nmos(&mut c, t, in_n, x, a_n)?;
    let stage = nor(&mut c, t, outer, inner, mn.columns[1].x0 - r.act_enc_cnt, "Y", true)?;
    let (mp, bridge) = small_pmos(&mut c, t, (in_n, in_p), (&mn, source), (&stage.n.0, &stage.p.0), a_n)?;
    let right = stage.n.1.activ.x1.max(stage.p.1.activ.x1) + t.pactiv_side;
    c.width = (right.max(stage.out.x1 + r.m1_space / 2) + t.site - 1) / t.site * t.site;

    // A_N: a contact on the inner bridge, Cnt_e above the NOR's NMOS and M1_b above Y's Metal1,
    // joined to both drains over ISO's gate
    let y_top = m1(&stage.n.0.columns[1]).y1.max(stage.across.y1);
    let y = (stage.n.0.activ.y1.max(stage.n.1.activ.y1) + r.polycnt_to_act).max(y_top + r.m1_space);
    let inner_bridge = stage.bridges.1;
    let (cont, pad) = poly_contact(&mut c, t, (inner_bridge.x0 + inner_bridge.x1 - r.cnt) / 2 / 5 * 5, y);
    if stage.out.x0 - (cont.x1 + r.m1_endcap) < r.m1_space {
        return fail!("{name}: {a_n}'s contact is closer than M1_b to Y's strip");
    }
    if pad.x0 - stage.bridges.0.x1 < r.poly_space {
        return fail!("{name}: {a_n}'s contact is closer than Gat_b to ISO's gate");
    }
    let (nd, pd) = (m1(&mn.columns[0]), m1(&mp.columns[0]));
    let across = Rect::new(nd.x0.min(pd.x0), cont.y0, cont.x1 + r.m1_endcap, cont.y1);
    c.metal(a_n, "Metal1", Rect::new(nd.x0, nd.y0, nd.x1, cont.y1));
    c.metal(a_n, "Metal1", Rect::new(pd.x0, cont.y0, pd.x1, pd.y1));
    c.metal(a_n, "Metal1", across);

    // A: a contact on the small bridge midway between A_N and the PMOS, or lower where its pad would
    // come closer than Gat_b to the PMOS gate, on the first Metal2 track clear of A_N's drains and
    // Gat_b short of ISO's gate
    let half = t.landing();
    let tracks = t.m2_tracks(c.width);
    let a_n_right = nd.x1.max(pd.x1);
    let Some(&a_track) = tracks.iter().find(|&&x| x - half >= a_n_right + r.m1_space) else {
        return fail!("{name}: no Metal2 track lies M1_b clear of {a_n}'s drains");
    };
    let iso_gate = stage.n.0.gates[0].x0.min(stage.p.0.gates[0].x0);
    let below_pmos = mp.gates[0].y0 - r.poly_space - r.poly_enc_cnt - r.cnt;
    let pin_y = up5((across.y1 + mp.activ.y0 - r.cnt) / 2).min(below_pmos);
    let (a_cont, a_pad) = poly_contact(&mut c, t, (a_track - r.cnt / 2).min(iso_gate - r.poly_space - r.poly_enc_cnt - r.cnt), pin_y);
    if a_pad.x0 > bridge.x1 {
        poly(&mut c, Rect::new(bridge.x0, a_pad.y0, a_pad.x0, a_pad.y1));
    }
    let (ax0, ax1) = strip_x(t, a_track, (a_cont.x0 - r.m1_endcap, a_cont.x1 + r.m1_endcap));
    if ax0 - a_n_right < r.m1_space {
        return fail!("{name}: the A strip is closer than M1_b to {a_n}'s drains");
    }

    // ISO: a contact at A's contact's height on the next track, or right of it by as much as Gat_b
    // from A's pad asks, on GatPoly out to the outer bridge where it misses it
    let Some(&iso_track) = tracks.iter().find(|&&x| x - half >= ax1 + r.m1_space) else {
        return fail!("{name}: no Metal2 track lies M1_b clear of the A strip");
    };
    let outer_bridge = stage.bridges.0;
    let iso_x = (iso_track - r.cnt / 2).max(a_pad.x1 + r.poly_space + r.poly_enc_cnt);
    let (iso_cont, iso_pad) = poly_contact(&mut c, t, iso_x, pin_y);
    if iso_pad.x1 < outer_bridge.x0 {
        poly(&mut c, Rect::new(iso_pad.x1, iso_pad.y0, outer_bridge.x0, iso_pad.y1));
    } else if iso_pad.x0 > outer_bridge.x1 {
        poly(&mut c, Rect::new(outer_bridge.x1, iso_pad.y0, iso_pad.x0, iso_pad.y1));
    }
    if inner_bridge.x0.min(pad.x0) - iso_pad.x1.max(outer_bridge.x1) < r.poly_space {
        return fail!("{name}: ISO's gate contact is closer than Gat_b to {a_n}'s gate");
    }

    // Both strips from M1_b above A_N to M1_b under the VDDH column
    let top = m1(&mp.columns[1]).y0 - r.m1_space;
    let a = Rect::new(ax0, across.y1 + r.m1_space, ax1, top);
    let (ix0, ix1) = strip_x(t, iso_track, (iso_cont.x0 - r.m1_endcap, iso_cont.x1 + r.m1_endcap));
    let iso = Rect::new(ix0, a.y0, ix1, top);
    for (strip, contact, net) in [(a, a_cont, "A"), (iso, iso_cont, "ISO")] {
        if strip.y1 < contact.y1 + r.m1_endcap || strip.y0 > contact.y0 - r.m1_endcap {
            return fail!("{name}: the {net} strip does not cover its gate contact with M1_c1");
        }
        if contact.y0 - stage.n.0.activ.y1.max(mn.activ.y1) < r.polycnt_to_act || mp.activ.y0 - contact.y1 < r.polycnt_to_act {
            return fail!("{name}: {net}'s gate contact is closer than Cnt_e to Activ");
        }
    }
    if stage.out.x0 - iso.x1 < r.m1_space {
        return fail!("{name}: the ISO strip is closer than M1_b to Y's strip");
    }
    c.metal("A", "Metal1", a);
    c.metal("ISO", "Metal1", iso);

    // Labels at the contacts' height
    let label_y = a_cont.center().y;
    c.label("A", "Metal1", Point::new(a_track, label_y))?;
    c.label("ISO", "Metal1", Point::new(iso_track, label_y))?;
    c.label("Y", "Metal1", Point::new(stage.track, label_y))?;
    t.frame(&mut c)?;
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
