use geom::{Cell, PortUse, Rect, Shape};

use crate::template::Template;

fn rects<'a>(cell: &'a Cell, layer: &'a str) -> impl Iterator<Item = Rect> + 'a {
    cell.on_layer(layer).map(|s| match s {
        Shape::Rect(r) => *r,
        Shape::Poly(p) => p.bbox(),
    })
}

/// Euclidean distance between two rectangles in nm, zero where they touch or overlap.
fn distance(a: &Rect, b: &Rect) -> f64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    ((dx * dx + dy * dy) as f64).sqrt()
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
    // VDDL islands: NWell below the band, inside the island stack, NW_b1 from every VDDH NWell of
    // the cell and from a neighbour's band overhanging either side edge.
    let (band, islands): (Vec<Rect>, Vec<Rect>) = rects(cell, "NWell.drawing").partition(|r| r.y0 >= t.nwell_y0);
    let mut vddh = band.clone();
    vddh.push(Rect::new(-t.nwell_side, t.nwell_y0, 0, t.h + t.e_nw));
    vddh.push(Rect::new(cell.width, t.nwell_y0, cell.width + t.nwell_side, t.h + t.e_nw));
    for island in &islands {
        let (x0, y0, x1, y1) = (island.x0, island.y0, island.x1, island.y1);
        if y0 < t.island_y0 || y1 > t.island_y1 {
            out.push(format!("{name}: the island ({x0}, {y0}; {x1}, {y1}) nm leaves y {} to {} nm", t.island_y0, t.island_y1));
        }
        for b in &vddh {
            let d = distance(island, b);
            if d * d < (t.nw_b1 * t.nw_b1) as f64 {
                out.push(format!("{name}: the island ({x0}, {y0}; {x1}, {y1}) nm is {d:.0} nm from VDDH NWell, under NW_b1 {} nm", t.nw_b1));
            }
        }
    }
    // Signal pins: each covers pin_crossings crossings of Metal1 tracks with Metal2 tracks.
    let ys = t.pin_track_ys();
    let xs = t.m2_tracks(cell.width);
    for port in cell.ports.iter().filter(|p| p.usage == PortUse::Signal) {
        let shapes: Vec<Rect> = cell.pins.iter().filter(|p| p.net == port.name && p.layer == "Metal1.pin").map(|p| p.rect).collect();
        // A Via1 with V1_c around it must land on the pin at the crossing.
        let half = t.landing();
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

    /// A frame cut over x 380 to 6810 nm with an island 1800 nm from both cut edges and the strip.
    fn island_probe(t: &Template, island: Rect) -> Cell {
        let mut c = Cell::new("probe", 15 * t.site, t.h);
        c.port("A", Direction::Input, PortUse::Signal);
        t.frame_with(&mut c, Some((380, 6810)), None, None).unwrap();
        c.metal("A", "Metal1", Rect::new(615, 1155, 825, 1785));
        c.rect("NWell.drawing", island);
        c
    }

    #[test]
    fn an_island_in_its_stack_passes() {
        let t = template();
        assert_eq!((t.island_y0, t.island_y1), (900, 2620));
        assert!(breaches(&island_probe(&t, Rect::new(2180, 900, 5010, 2620)), &t).is_empty());
    }

    #[test]
    fn an_island_one_step_past_each_edge_fails() {
        let t = template();
        for island in [
            Rect::new(2180, 895, 5010, 2550),
            Rect::new(2180, 900, 5010, 2625),
            Rect::new(2175, 900, 5010, 2550),
            Rect::new(2180, 900, 5015, 2550),
        ] {
            let b = breaches(&island_probe(&t, island), &t);
            assert!(!b.is_empty() && b.iter().all(|one| one.contains("island")), "{island:?}: {b:?}");
        }
    }

    #[test]
    fn an_island_near_a_side_edge_fails_on_the_neighbour_overhang() {
        let t = template();
        let mut c = Cell::new("probe", 15 * t.site, t.h);
        c.port("A", Direction::Input, PortUse::Signal);
        t.frame(&mut c).unwrap();
        c.shapes.retain(|(layer, _)| layer != "NWell.drawing");
        c.rect("NWell.drawing", Rect::new(6810, t.nwell_y0, c.width + t.nwell_side, t.h + t.e_nw));
        c.metal("A", "Metal1", Rect::new(615, 1155, 825, 1785));
        c.rect("NWell.drawing", Rect::new(1795, 900, 5010, 2550));
        let b = breaches(&c, &t);
        assert!(b.len() == 1 && b[0].contains("VDDH NWell"), "{b:?}");
        c.shapes.retain(|(layer, shape)| !(layer == "NWell.drawing" && shape.bbox().x0 == 1795));
        c.rect("NWell.drawing", Rect::new(1800, 900, 5010, 2550));
        assert!(breaches(&c, &t).is_empty(), "{:?}", breaches(&c, &t));
    }

    #[test]
    fn distance_is_euclidean_at_corners() {
        let a = Rect::new(0, 0, 10, 10);
        assert_eq!(distance(&a, &Rect::new(13, 14, 20, 20)), 5.0);
        assert_eq!(distance(&Rect::new(13, 14, 20, 20), &a), 5.0);
        assert_eq!(distance(&a, &Rect::new(10, 0, 20, 10)), 0.0);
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
