use geom::{Cell, PortUse, Rect, Shape};

use crate::template::Template;

fn rects<'a>(cell: &'a Cell, layer: &'a str) -> impl Iterator<Item = Rect> + 'a {
    cell.on_layer(layer).map(|s| match s {
        Shape::Rect(r) => *r,
        Shape::Poly(p) => p.bbox(),
    })
}

/// Each breach of the template, as a sentence; empty when the cell conforms. The kit's deck sees
/// one cell at a time and cannot check these rules, so every generated cell is held to them here.
pub fn breaches(cell: &Cell, t: &Template) -> Vec<String> {
    let mut out = vec![];
    let name = &cell.name;
    if cell.height != t.h {
        out.push(format!("{name}: height {} nm is not the row's {} nm", cell.height, t.h));
    }
    if cell.width <= 0 || cell.width % t.site != 0 {
        out.push(format!("{name}: width {} nm is not a whole number of {} nm sites", cell.width, t.site));
    }
    // Rails: full width, rail_width tall, on each edge.
    let half = t.rail_w / 2;
    for (net, y) in [("VSS", 0), ("VDDH", t.h)] {
        let rail = Rect::new(0, y - half, cell.width, y + half);
        if !cell.pins.iter().any(|p| p.net == net && p.layer == "Metal1.pin" && p.rect == rail) {
            out.push(format!("{name}: no {net} rail pin from x = 0 to {} at y = {} +- {half} nm", cell.width, y));
        }
    }
    // The VDDL band: only VDDL's own Metal1 may enter it.
    let vddl: Vec<Rect> = cell.pins.iter().filter(|p| p.net == "VDDL").map(|p| p.rect).collect();
    for r in rects(cell, "Metal1.drawing") {
        if r.overlaps_y(t.keepout.0, t.keepout.1) && !vddl.contains(&r) {
            out.push(format!(
                "{name}: Metal1 ({}, {}; {}, {}) nm enters the VDDL track's band, y {} to {} nm",
                r.x0, r.y0, r.x1, r.y1, t.keepout.0, t.keepout.1
            ));
        }
    }
    // N+ Activ: Activ that is not under pSD must keep nactiv_y0 from the VSS edge.
    let psd: Vec<Rect> = rects(cell, "pSD.drawing").collect();
    for r in rects(cell, "Activ.drawing") {
        let p_type = psd.iter().any(|p| p.x0 <= r.x0 && r.x1 <= p.x1 && p.y0 <= r.y0 && r.y1 <= p.y1);
        if !p_type && r.y0 < t.nactiv_y0 {
            out.push(format!("{name}: N+ Activ starts at y = {} nm, under the template's {} nm", r.y0, t.nactiv_y0));
        }
    }
    // Signal pins: each covers pin_crossings crossings of Metal1 tracks with Metal2 tracks.
    let ys = t.pin_track_ys();
    let xs = t.m2_tracks(cell.width);
    for port in cell.ports.iter().filter(|p| p.usage == PortUse::Signal) {
        let shapes: Vec<Rect> = cell.pins.iter().filter(|p| p.net == port.name && p.layer == "Metal1.pin").map(|p| p.rect).collect();
        // A Via1 with V1_c around it must land on the pin at the crossing.
        let half = crate::template::up5(t.rules.v1 / 2 + t.rules.v1_enc);
        let mut crossings = 0;
        for x in &xs {
            for y in &ys {
                let landing = Rect::new(x - half, y - half, x + half, y + half);
                if shapes.iter().any(|r| r.x0 <= landing.x0 && landing.x1 <= r.x1 && r.y0 <= landing.y0 && landing.y1 <= r.y1) {
                    crossings += 1;
                }
            }
        }
        if crossings < t.pin_crossings {
            out.push(format!("{name}: pin {} covers {crossings} track crossings, fewer than {}", port.name, t.pin_crossings));
        }
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;
    use geom::{Direction, Tech};
    use std::path::Path;

    fn template() -> Template {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/sg13g2.toml");
        Template::from(&Tech::load(&path).unwrap()).unwrap()
    }

    /// A frame with one signal strip on the Metal2 track at x = 720 nm, from y = y0 to y1.
    fn probe(t: &Template, y0: i64, y1: i64) -> Cell {
        let mut c = Cell::new("probe", 4 * t.site, t.h);
        c.port("A", Direction::Input, PortUse::Signal);
        t.frame(&mut c).unwrap();
        c.metal("A", "Metal1", Rect::new(615, y0, 825, y1));
        c
    }

    #[test]
    fn a_conforming_probe_passes() {
        let t = template();
        // Tracks 3 and 4 (1.26 and 1.68 um), each with a Via1 landing of 0.105 um around it.
        let c = probe(&t, 1260 - 105, 1680 + 105);
        assert_eq!(breaches(&c, &t), Vec::<String>::new());
    }

    #[test]
    fn metal1_just_inside_the_vddl_band_fails() {
        let t = template();
        let mut ok = probe(&t, 1155, 1785);
        ok.metal("VSS", "Metal1", Rect::new(400, 0, 660, t.keepout.0));
        assert!(breaches(&ok, &t).is_empty());
        let mut bad = probe(&t, 1155, 1785);
        bad.metal("VSS", "Metal1", Rect::new(400, 0, 660, t.keepout.0 + 5));
        assert!(breaches(&bad, &t)[0].contains("VDDL track's band"), "{:?}", breaches(&bad, &t));
        let mut above = probe(&t, 1155, 1785);
        above.metal("A", "Metal1", Rect::new(615, t.keepout.1 - 5, 825, 1300));
        assert!(breaches(&above, &t).iter().any(|b| b.contains("VDDL track's band")));
    }

    #[test]
    fn nactiv_just_below_the_template_edge_fails() {
        let t = template();
        let mut ok = probe(&t, 1155, 1785);
        ok.rect("Activ.drawing", Rect::new(380, t.nactiv_y0, 1510, 1380));
        assert!(breaches(&ok, &t).is_empty());
        let mut bad = probe(&t, 1155, 1785);
        bad.rect("Activ.drawing", Rect::new(380, t.nactiv_y0 - 5, 1510, 1380));
        assert!(breaches(&bad, &t)[0].contains("N+ Activ"));
        // P+ Activ under pSD may lie lower (hv_tap's substrate tie).
        let mut ptap = probe(&t, 1155, 1785);
        ptap.rect("Activ.drawing", Rect::new(380, 185, 1060, 485));
        ptap.rect("pSD.drawing", Rect::new(350, 155, 1090, 515));
        assert!(breaches(&ptap, &t).is_empty());
    }

    #[test]
    fn a_pin_one_grid_step_short_of_its_second_crossing_fails() {
        let t = template();
        let short = probe(&t, 1155, 1785 - 5);
        let b = breaches(&short, &t);
        assert!(b.len() == 1 && b[0].contains("covers 1 track crossings"), "{b:?}");
    }

    #[test]
    fn size_and_rails_are_checked() {
        let t = template();
        let mut narrow = probe(&t, 1155, 1785);
        narrow.width -= 5;
        assert!(breaches(&narrow, &t).iter().any(|b| b.contains("whole number")));
        let mut no_rail = probe(&t, 1155, 1785);
        no_rail.pins.retain(|p| p.net != "VDDH");
        assert!(breaches(&no_rail, &t).iter().any(|b| b.contains("no VDDH rail")));
    }
}
