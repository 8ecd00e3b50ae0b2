use geom::{fail, Cell, Rect, Result};

use crate::mos::{self, Kind, Placed};
use crate::schematic::Device;
use crate::template::{up5, Template};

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
    let (p_enc, tie_enc, gate_enc) = if thick {
        (r.nwell_enc_hv_p, r.nwell_enc_hv_tie, r.psd_enc_hv_gate)
    } else {
        (r.nwell_enc_lv_p, r.nwell_enc_lv_tie, r.psd_enc_lv_gate)
    };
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
