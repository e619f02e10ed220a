// ==============================================================================
// gds.rs: GDS writer
// ==============================================================================

use gds21::{
    GdsBoundary, GdsDateTime, GdsDateTimes, GdsElement, GdsLibrary, GdsPoint, GdsStruct, GdsStructRef,
    GdsTextElem, GdsUnits,
};

use crate::cell::{Cell, Library};
use crate::tech::sg13g2;

// Fixed stamp, so that a rebuilt GDS is equal byte for byte
const STAMP: [i16; 6] = [126, 1, 1, 0, 0, 0];

fn point(x: i64, y: i64) -> Result<GdsPoint, String> {
    let cx = i32::try_from(x).map_err(|_| format!("x = {x} nm is out of GDS range"))?;
    let cy = i32::try_from(y).map_err(|_| format!("y = {y} nm is out of GDS range"))?;
    Ok(GdsPoint::new(cx, cy))
}

fn write_struct(cell: &Cell) -> Result<GdsStruct, String> {
    let stamp = GdsDateTime::from(&STAMP);
    let mut s = GdsStruct::new(cell.name.clone());
    s.dates = GdsDateTimes { modified: stamp.clone(), accessed: stamp };

    for d in &cell.drawn {
        if !d.shape.on_grid() {
            return Err(format!("cell {}: shape off the 5 nm grid on layer {:?}", cell.name, d.layer));
        }
        let pts = d.shape.points();
        let mut xy = pts.iter().map(|p| point(p.x, p.y)).collect::<Result<Vec<_>, _>>()?;
        xy.push(xy[0].clone());
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: d.layer.number,
            datatype: d.layer.datatype,
            xy,
            ..Default::default()
        }));
    }

    for pin in &cell.pins {
        let pin_layer = sg13g2::pin_layer(pin.layer)
            .ok_or_else(|| format!("cell {}: pin {} is not on a routing metal", cell.name, pin.name))?;
        let r = pin.rect;
        let xy = [(r.x0, r.y0), (r.x1, r.y0), (r.x1, r.y1), (r.x0, r.y1), (r.x0, r.y0)]
            .iter()
            .map(|&(x, y)| point(x, y))
            .collect::<Result<Vec<_>, _>>()?;
        s.elems.push(GdsElement::GdsBoundary(GdsBoundary {
            layer: pin_layer.number,
            datatype: pin_layer.datatype,
            xy,
            ..Default::default()
        }));
        let c = r.centre();
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: pin.name.clone(),
            layer: pin_layer.number,
            texttype: pin_layer.datatype,
            xy: point(c.x, c.y)?,
            ..Default::default()
        }));
    }

    for label in &cell.labels {
        s.elems.push(GdsElement::GdsTextElem(GdsTextElem {
            string: label.text.clone(),
            layer: label.layer.number,
            texttype: label.layer.datatype,
            xy: point(label.at.x, label.at.y)?,
            ..Default::default()
        }));
    }

    for inst in &cell.instances {
        s.elems.push(GdsElement::GdsStructRef(GdsStructRef {
            name: inst.cell.clone(),
            xy: point(inst.origin.x, inst.origin.y)?,
            ..Default::default()
        }));
    }
    Ok(s)
}

pub fn library(lib: &Library, top: &str) -> Result<GdsLibrary, String> {
    let stamp = GdsDateTime::from(&STAMP);
    let mut gds = GdsLibrary::new(top);
    gds.dates = GdsDateTimes { modified: stamp.clone(), accessed: stamp };
    gds.units = GdsUnits::new(1e-3, 1e-9);
    for cell in lib.closure(top)? {
        gds.structs.push(write_struct(cell)?);
    }
    Ok(gds)
}

pub fn write(lib: &Library, top: &str, path: &std::path::Path) -> Result<(), String> {
    let gds = library(lib, top)?;
    gds.save(path).map_err(|e| format!("writing {}: {e}", path.display()))
}
