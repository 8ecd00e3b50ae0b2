use geom::{fail, Cell, Rect, Result};

use crate::mos::{self, Kind, Placed};
use crate::schematic::Device;
use crate::template::{up5, Rules, Template};

/// A drawn VDDL island and the band cut that it needs.
#[derive(Debug, Clone)]
pub struct Island {
    pub nwell: Rect,
    /// The VDDH band is cut from x = column.0 to column.1, NW_b1 either side of the island.
    pub column: (i64, i64),
    pub pmos: Placed,
    pub tie: Rect,
    /// ThickGateOx is open here over a thin-oxide PMOS.
    pub hole: Option<Rect>,
    /// VDDL Metal1 from the track up to the tie and the PMOS source.
    pub strap: Rect,
}

/// The VDDL island with its left edge at x0: its NWell tie, then `dev` (sg13_hv_pmos or
/// sg13_lv_pmos, one finger) with the source on VDDL at the left and the drain on `drain`, pSD over
/// the PMOS, and the VDDL strap from the track. The cell's frame draws the band cut and the hole.
pub fn island(c: &mut Cell, t: &Template, dev: &Device, x0: i64, drain: &str) -> Result<Island> {
    let r = &t.rules;
    let name = c.name.clone();
    let kind = Kind::of(&dev.model)?;
    let thick = match kind {
        Kind::HvPmos => true,
        Kind::LvPmos => false,
        _ => return fail!("{name}: X{} is {}, and a VDDL island holds a PMOS", dev.name, dev.model),
    };
    if dev.ng != 1 {
        return fail!("{name}: X{} has {} fingers; an island PMOS has one", dev.name, dev.ng);
    }
    let (p_enc, tie_enc, gate_enc) = enclosures(r, thick);
    if x0 - t.remnant < t.nw_b1 {
        return fail!("{name}: the island at x = {x0} nm is closer than NW_b1 to the band at the side edge");
    }

    // Tie at the left, as small as Act_d lets it be
    let p_y0 = t.island_y0 + p_enc;
    let p_y1 = p_y0 + dev.w;
    let tie_w = r.cnt + 2 * r.act_enc_cnt;
    let tie_h = dev.w.max(up5((r.act_area + tie_w - 1) / tie_w));
    let tie = Rect::new(x0 + tie_enc, p_y0, x0 + tie_enc + tie_w, p_y0 + tie_h);
    if tie.y0 - t.island_y0 < tie_enc {
        return fail!("{name}: the island's tie is closer than the NWell enclosure to its lower edge");
    }
    c.rect("Activ.drawing", tie);

    // PMOS: pSD starts pSD_d1 past the tie and encloses both its Activ and its gate
    let psd_x0 = tie.x1 + r.psd_to_ntie;
    let to_gate = r.act_enc_cnt + r.cnt + r.cnt_to_gate;
    let p_x0 = psd_x0 + r.psd_enc_p.max(gate_enc - to_gate);
    let pmos = mos::place(c, r, dev, p_x0, p_y0, &[Some((p_y0, p_y1)), Some((p_y0, p_y1))], &["VDDL", drain])?;
    let gate = pmos.gates[0];
    let psd_x1 = (pmos.activ.x1 + r.psd_enc_p).max(gate.x1 + gate_enc);
    let mut psd = Rect::new(psd_x0, p_y0 - gate_enc, psd_x1, p_y1 + gate_enc);
    // pSD closer than pSD_b to the band's pSD joins it instead
    if t.psd.0 - psd.y1 < r.psd_space {
        psd.y1 = psd.y1.max(t.psd.0);
    }
    c.rect("pSD.drawing", psd);

    let nwell = Rect::new(x0, t.island_y0, (pmos.activ.x1 + p_enc).max(tie.x1 + tie_enc), (p_y1 + p_enc).max(tie.y1 + tie_enc));
    if nwell.y1 > t.island_y1 {
        return fail!("{name}: the island of X{} reaches y = {} nm, above the template's {} nm", dev.name, nwell.y1, t.island_y1);
    }
    c.rect("NWell.drawing", nwell);

    // Tie contact and the VDDL strap over tie and source
    let tie_cont = match mos::stack(tie.y0 + r.act_enc_cnt, tie.y1 - r.act_enc_cnt, r.cnt, r.cnt_space).first() {
        Some(&(y0, y1)) => Rect::new(tie.x0 + r.act_enc_cnt, y0, tie.x0 + r.act_enc_cnt + r.cnt, y1),
        None => return fail!("{name}: no contact fits in the island's tie"),
    };
    c.rect("Cont.drawing", tie_cont);
    let source = pmos.columns[0].m1.unwrap();
    let strap = Rect::new(tie_cont.x0 - r.m1_endcap, t.vddl.0, source.x1, source.y1.max(tie_cont.y1));
    c.metal("VDDL", "Metal1", strap);

    let hole = if thick {
        None
    } else {
        let devices = tie.union(&pmos.activ);
        let margin_y = r.tgo_to_activ.max(r.tgo_to_gate);
        Some(Rect::new(devices.x0 - r.tgo_to_activ, devices.y0 - margin_y, devices.x1 + r.tgo_to_activ, devices.y1 + margin_y))
    };
    let column = (nwell.x0 - t.nw_b1, nwell.x1 + t.nw_b1);
    Ok(Island { nwell, column, pmos, tie, hole, strap })
}

/// A VDDL island of two PMOS and its tie, drawn by `pair`.
#[derive(Debug, Clone)]
pub struct Pair {
    pub nwell: Rect,
    /// The VDDH band is cut from x = column.0 to column.1, NW_b1 either side of the island.
    pub column: (i64, i64),
    /// The PMOS at the left, in fingers, sources on VDDL
    pub first: Placed,
    /// The thin-oxide PMOS right of it, one finger, source on VDDL at its left
    pub second: Placed,
    pub tie: Rect,
    /// ThickGateOx is open here over the second PMOS and the tie, and over the first where it is
    /// thin oxide too.
    pub hole: Rect,
    /// VDDL Metal1 from the track up to each source, the tie's last
    pub straps: Vec<Rect>,
}

/// The oxide a VDDL island's PMOS is drawn in: true for sg13_hv_pmos.
fn thick(cell: &str, dev: &Device) -> Result<bool> {
    match Kind::of(&dev.model)? {
        Kind::HvPmos => Ok(true),
        Kind::LvPmos => Ok(false),
        _ => fail!("{cell}: X{} is {}, and a VDDL island holds a PMOS", dev.name, dev.model),
    }
}

/// The VDDL island with its left edge at x0: `first` (sg13_hv_pmos or sg13_lv_pmos) in fingers
/// from a source at the left, drains on `drains.0`; at least `gap` of Activ space after it, more
/// where its ThickGateOx needs it; `second` (sg13_lv_pmos, one finger) with its source at the left
/// and its drain on `drains.1`; and the NWell tie at the right, in the hole with `second`. The
/// sources of `first` take one contact at the foot of their columns, its drains and `second` a
/// column of them. pSD over both PMOS, VDDL straps from the track to every source and the tie. The
/// cell's frame draws the band cut and the hole.
pub fn pair(c: &mut Cell, t: &Template, first: &Device, second: &Device, x0: i64, gap: i64, drains: (&str, &str)) -> Result<Pair> {
    let r = &t.rules;
    let name = c.name.clone();
    let first_thick = thick(&name, first)?;
    if thick(&name, second)? {
        return fail!("{name}: X{} is {}; the island's second PMOS stands in a ThickGateOx hole and is sg13_lv_pmos", second.name, second.model);
    }
    if second.ng != 1 {
        return fail!("{name}: X{} has {} fingers; the island draws it in one", second.name, second.ng);
    }
    if x0 - t.remnant < t.nw_b1 {
        return fail!("{name}: the island at x = {x0} nm is closer than NW_b1 to the band at the side edge");
    }
    let (first_enc, _, first_gate_enc) = enclosures(r, first_thick);
    let (second_enc, tie_enc, second_gate_enc) = enclosures(r, false);
    let contacted = r.cnt + 2 * r.act_enc_cnt;
    let height = t.island_y1 - t.island_y0;

    // First PMOS at the island's lower left corner
    let fingers = first.ng.max(1);
    let finger = first.w / fingers;
    let most = height - 2 * first_enc;
    if finger > most {
        return fail!("{name}: X{} has fingers of {finger} nm; a {} finger in the VDDL island is at most {most} nm", first.name, first.model);
    }
    if finger < contacted {
        return fail!("{name}: X{} has fingers of {finger} nm; the island draws fingers from {contacted} nm, a contact wide", first.name);
    }
    let y0 = t.island_y0 + first_enc;
    let (foot, column) = (Some((y0, y0 + contacted)), Some((y0, y0 + finger)));
    let windows: Vec<Option<(i64, i64)>> = (0..=fingers).map(|k| if k % 2 == 0 { foot } else { column }).collect();
    let nets: Vec<&str> = (0..=fingers).map(|k| if k % 2 == 0 { "VDDL" } else { drains.0 }).collect();
    let p1 = mos::place(c, r, first, x0 + first_enc, y0, &windows, &nets)?;

    // Second PMOS: TGO_a past a thick first PMOS's Activ, TGO_b inside the hole
    let most = height - 2 * second_enc;
    if second.w > most || second.w < contacted {
        return fail!("{name}: X{} w = {} nm; the island draws it from {contacted} to {most} nm", second.name, second.w);
    }
    let least_gap = if first_thick { r.tgo_enc_activ + r.tgo_to_activ } else { r.act_space };
    let y0 = t.island_y0 + second_enc;
    let window = Some((y0, y0 + second.w));
    let p2 = mos::place(c, r, second, p1.activ.x1 + gap.max(least_gap), y0, &[window, window], &["VDDL", drains.1])?;

    // Tie pSD_d1 past the pSD, as small as Act_d lets it be
    let gate = p2.gates[0];
    let psd_x1 = (p2.activ.x1 + r.psd_enc_p).max(gate.x1 + second_gate_enc);
    let tie_h = up5((r.act_area + contacted - 1) / contacted);
    let tie = Rect::new(psd_x1 + r.psd_to_ntie, t.island_y0 + tie_enc, psd_x1 + r.psd_to_ntie + contacted, t.island_y0 + tie_enc + tie_h);
    c.rect("Activ.drawing", tie);
    let tie_cont = match mos::stack(tie.y0 + r.act_enc_cnt, tie.y1 - r.act_enc_cnt, r.cnt, r.cnt_space).first() {
        Some(&(y0, y1)) => Rect::new(tie.x0 + r.act_enc_cnt, y0, tie.x0 + r.act_enc_cnt + r.cnt, y1),
        None => return fail!("{name}: no contact fits in the island's tie"),
    };
    c.rect("Cont.drawing", tie_cont);

    // One pSD over both PMOS, joined to the band's where closer than pSD_b
    let to_gate = r.act_enc_cnt + r.cnt + r.cnt_to_gate;
    let psd_x0 = p1.activ.x0 - r.psd_enc_p.max(first_gate_enc - to_gate);
    let psd_y0 = (p1.activ.y0 - first_gate_enc).min(p2.activ.y0 - second_gate_enc);
    let mut psd = Rect::new(psd_x0, psd_y0, psd_x1, (p1.activ.y1 + first_gate_enc).max(p2.activ.y1 + second_gate_enc));
    if t.psd.0 - psd.y1 < r.psd_space {
        psd.y1 = psd.y1.max(t.psd.0);
    }
    c.rect("pSD.drawing", psd);

    let top = (p1.activ.y1 + first_enc).max(p2.activ.y1 + second_enc).max(tie.y1 + tie_enc);
    let nwell = Rect::new(x0, t.island_y0, tie.x1 + tie_enc, top);
    c.rect("NWell.drawing", nwell);

    // VDDL straps
    let mut straps = vec![];
    for col in p1.columns.iter().step_by(2).chain([&p2.columns[0]]) {
        let m = col.m1.unwrap();
        straps.push(Rect::new(m.x0, t.vddl.0, m.x1, m.y1));
    }
    straps.push(Rect::new(tie_cont.x0 - r.m1_endcap, t.vddl.0, tie_cont.x1 + r.m1_endcap, tie_cont.y1));
    for strap in &straps {
        c.metal("VDDL", "Metal1", *strap);
    }

    let mut thin = tie.union(&p2.activ);
    if !first_thick {
        thin = thin.union(&p1.activ);
    }
    let margin_y = r.tgo_to_activ.max(r.tgo_to_gate);
    let hole = Rect::new(thin.x0 - r.tgo_to_activ, thin.y0 - margin_y, thin.x1 + r.tgo_to_activ, thin.y1 + margin_y);
    let column = (nwell.x0 - t.nw_b1, nwell.x1 + t.nw_b1);
    Ok(Pair { nwell, column, first: p1, second: p2, tie, hole, straps })
}

/// NWell around P+ Activ and around the tie, and pSD around the gate, for a thick or thin PMOS.
fn enclosures(r: &Rules, thick: bool) -> (i64, i64, i64) {
    if thick {
        (r.nwell_enc_hv_p, r.nwell_enc_hv_tie, r.psd_enc_hv_gate)
    } else {
        (r.nwell_enc_lv_p, r.nwell_enc_lv_tie, r.psd_enc_lv_gate)
    }
}
