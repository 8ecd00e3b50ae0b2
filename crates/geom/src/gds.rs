use std::path::Path;

use gds21::{
    GdsBoundary, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStrans, GdsStruct, GdsStructRef, GdsTextElem,
    GdsUnits,
};

use crate::cell::{Cell, Shape};
use crate::shape::{Point, Polygon};
use crate::{fail, Result, Tech};

// Stamp a fixed date, so that the same cell always writes the same bytes.
fn fixed_dates() -> GdsDateTimes {
    let t = chrono::NaiveDate::from_ymd_opt(2026, 1, 1).unwrap().and_hms_opt(0, 0, 0).unwrap();
    GdsDateTimes { modified: t, accessed: t }
}

fn point(p: Point) -> Result<GdsPoint> {
    match (i32::try_from(p.x), i32::try_from(p.y)) {
        (Ok(x), Ok(y)) => Ok(GdsPoint::new(x, y)),
        _ => fail!("point ({}, {}) nm does not fit GDS", p.x, p.y),
    }
}

fn boundary(tech: &Tech, layer: &str, poly: &Polygon) -> Result<GdsElement> {
    let (l, d) = tech.layer(layer)?;
    let mut xy = poly.points.iter().map(|p| point(*p)).collect::<Result<Vec<_>>>()?;
    xy.push(xy[0].clone());
    Ok(GdsElement::GdsBoundary(GdsBoundary { layer: l, datatype: d, xy, ..Default::default() }))
}

fn structure(tech: &Tech, cell: &Cell) -> Result<GdsStruct> {
    let mut s = GdsStruct::new(cell.name.clone());
    s.dates = fixed_dates();
    for (layer, shape) in &cell.shapes {
        let poly = match shape {
            Shape::Rect(r) => Polygon::from_rect(r),
            Shape::Poly(p) => p.clone(),
        };
        s.elems.push(boundary(tech, layer, &poly)?);
    }
    for pin in &cell.pins {
        s.elems.push(boundary(tech, &pin.layer, &Polygon::from_rect(&pin.rect))?);
    }
    for label in &cell.labels {
        let (l, d) = tech.layer(&label.layer)?;
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: l,
            texttype: d,
            xy: point(label.at)?,
            ..Default::default()
        }));
    }
    for inst in &cell.instances {
        let (reflected, angle) = inst.trans.orient.gds();
        let strans = (reflected || angle != 0.0).then(|| GdsStrans {
            reflected,
            angle: (angle != 0.0).then_some(angle),
            ..Default::default()
        });
        s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: inst.cell.clone(),
            xy: point(inst.trans.offset)?,
            strans,
            ..Default::default()
        }));
    }
    Ok(s)
}

/// The library of `cells`, the placed ones first and the top last; every placed cell must be given.
pub fn library(tech: &Tech, cells: &[&Cell]) -> Result<GdsLibrary> {
    let mut lib = GdsLibrary::new("deltarail");
    lib.dates = fixed_dates();
    lib.units = GdsUnits::new(1e-3, 1e-9);
    for cell in cells {
        for inst in &cell.instances {
            if !cells.iter().any(|c| c.name == inst.cell) {
                return fail!("{} places {}, which is not written with it", cell.name, inst.cell);
            }
        }
        lib.structs.push(structure(tech, cell)?);
    }
    Ok(lib)
}

pub fn write(tech: &Tech, cells: &[&Cell], path: &Path) -> Result<()> {
    let lib = library(tech, cells)?;
    match lib.save(path) {
        Ok(()) => Ok(()),
        Err(e) => fail!("GDS {} cannot be written: {e:?}", path.display()),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::{Direction, PortUse, Rect, Transform};

    fn tech() -> Tech {
        Tech::parse(
            "[template]\nheight = 5.04\n[layers]\n\"Metal1.drawing\" = [8, 0]\n\"Metal1.pin\" = [8, 2]\n\"Metal1.text\" = [8, 25]\n[rules]\ngrid = 0.005\n",
            "t",
        )
        .unwrap()
    }

    #[test]
    fn a_cell_survives_a_round_trip_through_gds() {
        let tech = tech();
        let mut leaf = Cell::new("leaf", 480, 5040);
        leaf.port("VSS", Direction::Inout, PortUse::Ground);
        leaf.metal("VSS", "Metal1", Rect::new(0, -220, 480, 220));
        leaf.label("VSS", "Metal1", Point::new(240, 0)).unwrap();
        let mut top = Cell::new("top", 480, 10080);
        top.place("leaf", Transform::new(crate::Orient::MX, 0, 10080));
        let path = std::env::temp_dir().join(format!("geom_round_trip_{}.gds", std::process::id()));
        write(&tech, &[&leaf, &top], &path).unwrap();
        let back = GdsLibrary::load(&path).unwrap();
        std::fs::remove_file(&path).ok();
        assert_eq!(back.units, GdsUnits::new(1e-3, 1e-9));
        assert_eq!(back.structs.iter().map(|s| s.name.as_str()).collect::<Vec<_>>(), ["leaf", "top"]);
        let kinds: Vec<_> = back.structs[0].elems.iter().map(|e| match e {
            GdsElement::GdsBoundary(b) => format!("boundary {}/{}", b.layer, b.datatype),
            GdsElement::GdsTextElem(t) => format!("text {}/{} {}", t.layer, t.texttype, t.string),
            _ => "other".into(),
        }).collect();
        assert_eq!(kinds, ["boundary 8/0", "boundary 8/2", "text 8/25 VSS"]);
        match &back.structs[1].elems[0] {
            GdsElement::GdsStructRef(r) => {
                assert_eq!((r.name.as_str(), r.xy.x, r.xy.y), ("leaf", 0, 10080));
                assert!(r.strans.as_ref().unwrap().reflected);
            }
            other => panic!("{other:?}"),
        }
    }

    #[test]
    fn a_placed_cell_that_is_not_written_is_refused() {
        let mut top = Cell::new("top", 480, 5040);
        top.place("absent", Transform::identity());
        assert!(library(&tech(), &[&top]).unwrap_err().0.contains("absent"));
    }
}
