use geom::{fail, Cell, Rect, Result};

use crate::schematic::Device;
use crate::template::Rules;

/// Which oxide and type a kit model is.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    HvNmos,
    HvPmos,
    LvNmos,
    LvPmos,
}

impl Kind {
    pub fn of(model: &str) -> Result<Kind> {
        match model {
            "sg13_hv_nmos" => Ok(Kind::HvNmos),
            "sg13_hv_pmos" => Ok(Kind::HvPmos),
            "sg13_lv_nmos" => Ok(Kind::LvNmos),
            "sg13_lv_pmos" => Ok(Kind::LvPmos),
            _ => fail!("{model} is not a MOS model that the placer draws"),
        }
    }

    pub fn is_pmos(self) -> bool {
        matches!(self, Kind::HvPmos | Kind::LvPmos)
    }
}

/// One source/drain column: its contacts (maybe none) and the Metal1 strip over them.
#[derive(Debug, Clone)]
pub struct Column {
    pub x0: i64,
    pub x1: i64,
    pub conts: Vec<Rect>,
    pub m1: Option<Rect>,
}

#[derive(Debug, Clone)]
pub struct Placed {
    /// The channel's Activ, across all fingers
    pub activ: Rect,
    /// Gate poly of each finger, with its end caps.
    pub gates: Vec<Rect>,
    pub columns: Vec<Column>,
    /// Activ of the stepped columns, from their contacts outside the channel up to it
    pub steps: Vec<Rect>,
}

/// How a column stands beside its gates.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Stand {
    /// In the channel, Cnt_f from its gates
    Near,
    /// Cnt_c + Gat_d from its gates, so that Activ drawn around its contacts beside the channel, by
    /// this device or a neighbour, keeps Gat_d from the gates' end caps
    Apart,
    /// Apart, with Activ of its own from y up to the channel, Cnt_c around the column
    Stepped(i64),
}

impl Stand {
    /// How far the column stands from the gates beside it.
    pub fn to_gate(self, rules: &Rules) -> i64 {
        match self {
            Stand::Near => rules.cnt_to_gate,
            Stand::Apart | Stand::Stepped(_) => rules.cnt_to_gate.max(rules.act_enc_cnt + rules.poly_to_activ),
        }
    }

    /// The stand of a column whose gates stand over or under this one's, without a step.
    pub fn matched(self) -> Stand {
        match self {
            Stand::Near => Stand::Near,
            Stand::Apart | Stand::Stepped(_) => Stand::Apart,
        }
    }
}

/// One source/drain column to place: the y range in which it may hold contacts (None: no contact,
/// shared diffusion), its net and its stand.
#[derive(Debug, Clone, Copy)]
pub struct Spec<'a> {
    pub window: Option<(i64, i64)>,
    pub net: &'a str,
    pub stand: Stand,
}

/// Contacts of height `cnt` stacked at `pitch` inside [lo, hi], centred, on the 5 nm grid.
pub fn stack(lo: i64, hi: i64, cnt: i64, space: i64) -> Vec<(i64, i64)> {
    if hi - lo < cnt {
        return vec![];
    }
    let n = (hi - lo + space) / (cnt + space);
    let used = n * cnt + (n - 1) * space;
    let start = lo + ((hi - lo - used) / 2) / 5 * 5;
    (0..n).map(|i| (start + i * (cnt + space), start + i * (cnt + space) + cnt)).collect()
}

/// The kit's least width of a model's finger, in nm.
pub fn least_width(rules: &Rules, kind: Kind) -> i64 {
    match kind {
        Kind::HvNmos => rules.hv_nmos_w,
        Kind::HvPmos => rules.hv_pmos_w,
        Kind::LvNmos => rules.lv_nmos_w,
        Kind::LvPmos => rules.lv_pmos_w,
    }
}

/// Place `dev` with Activ's left edge at x and its bottom at y0 (width dev.w in y, dev.ng fingers).
/// windows[j] is the y range in which column j may hold contacts (None: no contact, shared diffusion).
pub fn place(cell: &mut Cell, rules: &Rules, dev: &Device, x: i64, y0: i64, windows: &[Option<(i64, i64)>], net_of_column: &[&str]) -> Result<Placed> {
    if windows.len() != net_of_column.len() {
        return fail!("{}: X{} has {} column windows and {} nets", cell.name, dev.name, windows.len(), net_of_column.len());
    }
    let specs: Vec<Spec> = windows.iter().zip(net_of_column).map(|(&window, &net)| Spec { window, net, stand: Stand::Near }).collect();
    place_columns(cell, rules, dev, x, y0, &specs)
}

/// Place `dev` as `place` does, each column as its spec says: a stepped column takes its contacts
/// in Activ of its own outside the channel, and stands further from its gates.
pub fn place_columns(cell: &mut Cell, rules: &Rules, dev: &Device, x: i64, y0: i64, specs: &[Spec]) -> Result<Placed> {
    let kind = Kind::of(&dev.model)?;
    let least_l = match kind {
        Kind::HvNmos => rules.hv_nmos_l,
        Kind::HvPmos => rules.hv_pmos_l,
        Kind::LvNmos => rules.lv_nmos_l,
        Kind::LvPmos => rules.lv_pmos_l,
    };
    if dev.l < least_l {
        return fail!("{}: X{} has l = {} nm, under the kit's least {} nm for {}", cell.name, dev.name, dev.l, least_l, dev.model);
    }
    let nf = dev.ng.max(1) as usize;
    if specs.len() != nf + 1 {
        return fail!("{}: X{} has {} fingers and needs {} column windows and nets", cell.name, dev.name, nf, nf + 1);
    }
    if dev.w % (nf as i64) != 0 {
        return fail!("{}: X{} w = {} nm does not split into {nf} fingers", cell.name, dev.name, dev.w);
    }
    let finger_w = dev.w / nf as i64;
    let least_w = least_width(rules, kind);
    if finger_w < least_w {
        return fail!("{}: X{} has fingers of {finger_w} nm, under the kit's least {least_w} nm for {}", cell.name, dev.name, dev.model);
    }
    let y1 = y0 + finger_w;
    let mut columns = vec![];
    let mut gates = vec![];
    let mut steps = vec![];
    let mut cx = x + rules.act_enc_cnt;
    for (j, spec) in specs.iter().enumerate() {
        let (cx0, cx1) = (cx, cx + rules.cnt);
        let bottom = match spec.stand {
            Stand::Stepped(from) if from < y0 => from,
            Stand::Stepped(from) => return fail!("{}: X{} column {j} steps from y = {from} nm, not below its channel at {y0} nm", cell.name, dev.name),
            _ => y0,
        };
        let conts = match spec.window {
            Some((lo, hi)) => {
                let found = stack(lo.max(bottom + rules.act_enc_cnt), hi.min(y1 - rules.act_enc_cnt), rules.cnt, rules.cnt_space);
                if found.is_empty() {
                    return fail!("{}: X{} column {j}: no contact fits between y = {lo} and {hi} nm", cell.name, dev.name);
                }
                found.into_iter().map(|(a, b)| Rect::new(cx0, a, cx1, b)).collect()
            }
            None => vec![],
        };
        let m1 = conts.first().map(|first| {
            let last = conts.last().unwrap();
            Rect::new(cx0 - rules.m1_endcap, first.y0, cx1 + rules.m1_endcap, last.y1)
        });
        for c in &conts {
            cell.rect("Cont.drawing", *c);
        }
        if let Some(m) = m1 {
            cell.metal(spec.net, "Metal1", m);
        }
        columns.push(Column { x0: cx0, x1: cx1, conts, m1 });
        if bottom < y0 {
            steps.push(Rect::new(cx0 - rules.act_enc_cnt, bottom, cx1 + rules.act_enc_cnt, y0));
        }
        if j < nf {
            let gx = cx1 + spec.stand.to_gate(rules);
            let gate = Rect::new(gx, y0 - rules.endcap, gx + dev.l, y1 + rules.endcap);
            cell.rect("GatPoly.drawing", gate);
            gates.push(gate);
            cx = gx + dev.l + specs[j + 1].stand.to_gate(rules);
        }
    }
    let activ = Rect::new(x, y0, cx + rules.cnt + rules.act_enc_cnt, y1);
    cell.rect("Activ.drawing", activ);
    for step in &steps {
        cell.rect("Activ.drawing", *step);
    }
    Ok(Placed { activ, gates, columns, steps })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn rules() -> Rules {
        let path = std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/sg13g2.toml");
        Rules::from(&geom::Tech::load(&path).unwrap()).unwrap()
    }

    fn device(model: &str, l: i64, ng: i64) -> Device {
        Device { name: "m1".into(), nets: vec![], model: model.into(), w: 1080, l, ng }
    }

    #[test]
    fn a_gate_just_under_the_least_length_is_refused() {
        let r = rules();
        let window = [Some((0, 2000)), Some((0, 2000))];
        for (model, least) in [("sg13_hv_nmos", 450), ("sg13_hv_pmos", 400), ("sg13_lv_nmos", 130), ("sg13_lv_pmos", 130)] {
            let mut c = Cell::new("probe", 1920, 5040);
            assert!(place(&mut c, &r, &device(model, least, 1), 380, 300, &window, &["a", "b"]).is_ok(), "{model}");
            let e = place(&mut c, &r, &device(model, least - 5, 1), 380, 300, &window, &["a", "b"]).unwrap_err();
            assert!(e.0.contains("least"), "{model}: {e}");
        }
        assert!(place(&mut Cell::new("p", 1920, 5040), &r, &device("sg13_nokit_nmos", 450, 1), 380, 300, &window, &["a", "b"]).is_err());
    }

    #[test]
    fn fingers_alternate_columns_and_gates() {
        let r = rules();
        let mut c = Cell::new("probe", 4800, 5040);
        let windows = [Some((0, 2000)), Some((0, 2000)), Some((0, 2000))];
        let p = place(&mut c, &r, &device("sg13_hv_nmos", 450, 2), 380, 300, &windows, &["s", "d", "s"]).unwrap();
        assert_eq!(p.gates.len(), 2);
        assert_eq!(p.columns.len(), 3);
        // Column, Cnt_f, gate, Cnt_f, column: the pitch of one finger.
        assert_eq!(p.columns[1].x0 - p.columns[0].x0, r.cnt + 2 * r.cnt_to_gate + 450);
        assert_eq!(p.activ.height(), 540);
        assert!(place(&mut c, &r, &device("sg13_hv_nmos", 450, 2), 380, 300, &windows[..2], &["s", "d"]).is_err());
    }

    /// A stepped column stands Cnt_c + Gat_d from its gate, and its Activ holds its contacts below the
    /// channel Cnt_c inside; the PMOS over it stands as far from its gate without a step.
    #[test]
    fn a_stepped_column_stands_apart_with_activ_of_its_own() {
        let r = rules();
        let mut c = Cell::new("probe", 4800, 5040);
        let narrow = Device { w: 300, ..device("sg13_hv_nmos", 450, 1) };
        let specs = [Spec { window: Some((300, 530)), net: "s", stand: Stand::Stepped(300) }, Spec { window: Some((1150, 1380)), net: "d", stand: Stand::Near }];
        let p = place_columns(&mut c, &r, &narrow, 380, 1080, &specs).unwrap();
        let apart = r.act_enc_cnt + r.poly_to_activ;
        assert_eq!(apart, 140);
        assert_eq!(p.gates[0].x0 - p.columns[0].x1, apart);
        assert_eq!(p.columns[1].x0 - p.gates[0].x1, r.cnt_to_gate);
        assert_eq!(p.steps, vec![Rect::new(380, 300, 680, 1080)]);
        assert_eq!(p.gates[0].x0 - p.steps[0].x1, r.poly_to_activ);
        assert_eq!(p.columns[0].conts, vec![Rect::new(450, 370, 610, 530)]);
        assert_eq!(p.activ, Rect::new(380, 1080, 1540, 1380));
        let pmos = [Spec { window: None, net: "s", stand: Stand::Stepped(300).matched() }, Spec { window: None, net: "d", stand: Stand::Near }];
        let q = place_columns(&mut c, &r, &device("sg13_hv_pmos", 400, 1), 380, 3300, &pmos).unwrap();
        assert_eq!(q.gates[0].x0, p.gates[0].x0);
        assert!(q.steps.is_empty());
        let below = [Spec { stand: Stand::Stepped(1080), ..specs[0] }, specs[1]];
        assert!(place_columns(&mut c, &r, &narrow, 380, 1080, &below).unwrap_err().0.contains("not below its channel"));
    }

    #[test]
    fn a_finger_under_the_kits_least_width_is_refused() {
        let r = rules();
        let window = [Some((0, 5000)), Some((0, 5000))];
        for (model, l, least) in [("sg13_hv_nmos", 450, 300), ("sg13_hv_pmos", 400, 300), ("sg13_lv_nmos", 130, 150), ("sg13_lv_pmos", 130, 150)] {
            let mut c = Cell::new("probe", 1920, 5040);
            let at = |w: i64| Device { w, ..device(model, l, 1) };
            assert!(place(&mut c, &r, &at(least + 160), 380, 300, &window, &["a", "b"]).is_ok(), "{model}");
            let e = place(&mut c, &r, &at(least - 5), 380, 300, &window, &["a", "b"]).unwrap_err();
            assert!(e.0.contains(&format!("under the kit's least {least} nm for {model}")), "{model}: {e}");
        }
    }

    #[test]
    fn stacks_fit_and_centre() {
        assert_eq!(stack(370, 530, 160, 180), vec![(370, 530)]);
        assert_eq!(stack(370, 525, 160, 180), vec![]);
        assert_eq!(stack(3000, 4170, 160, 180).len(), 3);
        let two = stack(0, 500, 160, 180);
        assert_eq!(two, vec![(0, 160), (340, 500)]);
    }
}
