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
    pub activ: Rect,
    /// Gate poly of each finger, with its end caps.
    pub gates: Vec<Rect>,
    pub columns: Vec<Column>,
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

/// Place `dev` with Activ's left edge at x and its bottom at y0 (width dev.w in y, dev.ng fingers).
/// windows[j] is the y range in which column j may hold contacts (None: no contact, shared diffusion).
pub fn place(cell: &mut Cell, rules: &Rules, dev: &Device, x: i64, y0: i64, windows: &[Option<(i64, i64)>], net_of_column: &[&str]) -> Result<Placed> {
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
    if windows.len() != nf + 1 || net_of_column.len() != nf + 1 {
        return fail!("{}: X{} has {} fingers and needs {} column windows and nets", cell.name, dev.name, nf, nf + 1);
    }
    if dev.w % (nf as i64) != 0 {
        return fail!("{}: X{} w = {} nm does not split into {nf} fingers", cell.name, dev.name, dev.w);
    }
    let finger_w = dev.w / nf as i64;
    let y1 = y0 + finger_w;
    let mut columns = vec![];
    let mut gates = vec![];
    let mut cx = x + rules.act_enc_cnt;
    for j in 0..=nf {
        let (cx0, cx1) = (cx, cx + rules.cnt);
        let conts = match windows[j] {
            Some((lo, hi)) => {
                let found = stack(lo.max(y0 + rules.act_enc_cnt), hi.min(y1 - rules.act_enc_cnt), rules.cnt, rules.cnt_space);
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
            cell.metal(net_of_column[j], "Metal1", m);
        }
        columns.push(Column { x0: cx0, x1: cx1, conts, m1 });
        if j < nf {
            let gx = cx1 + rules.cnt_to_gate;
            let gate = Rect::new(gx, y0 - rules.endcap, gx + dev.l, y1 + rules.endcap);
            cell.rect("GatPoly.drawing", gate);
            gates.push(gate);
            cx = gx + dev.l + rules.cnt_to_gate;
        }
    }
    let activ = Rect::new(x, y0, cx + rules.cnt + rules.act_enc_cnt, y1);
    cell.rect("Activ.drawing", activ);
    Ok(Placed { activ, gates, columns })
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

    #[test]
    fn stacks_fit_and_centre() {
        assert_eq!(stack(370, 530, 160, 180), vec![(370, 530)]);
        assert_eq!(stack(370, 525, 160, 180), vec![]);
        assert_eq!(stack(3000, 4170, 160, 180).len(), 3);
        let two = stack(0, 500, 160, 180);
        assert_eq!(two, vec![(0, 160), (340, 500)]);
    }
}
