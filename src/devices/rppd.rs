use super::ParamError;
use crate::geometry::Rect;
use crate::layout::Cell;
use crate::netlist::Device;
use crate::tech::{layers, rules};

use super::mos::microns;

/// Sheet resistance of the rppd body at the typical corner, ohm per square.
pub const SHEET_OHM: f64 = 260.0;
pub const W_MAX: i64 = 2000;
pub const L_MIN: i64 = 500;
pub const L_MAX: i64 = 100_000;
/// poly head beyond each end of the body
pub const HEAD: i64 = 430;
/// pSD and EXTBlock beyond each end of the body
pub const IMPLANT_END: i64 = 610;

/// A drawn rppd with its body running up from `low` to `high`, and the Metal1 of each head.
#[derive(Clone, Copy, Debug)]
pub struct Resistor {
    pub body: Rect,
    pub low: Rect,
    pub high: Rect,
}

impl Resistor {
    fn across(&self) -> bool {
        self.low.center().y == self.high.center().y
    }

    /// body width and length, nm
    pub fn size(&self) -> (i64, i64) {
        if self.across() {
            (self.body.height(), self.body.width())
        } else {
            (self.body.width(), self.body.height())
        }
    }

    pub fn device(&self, name: &str, a: &str, b: &str, bulk: &str) -> Device {
        let (w, l) = self.size();
        Device::new(name, &[a, b, bulk], "rppd")
            .param("w", microns(w))
            .param("l", microns(l))
    }

    /// body resistance alone, ohm
    pub fn body_ohm(&self) -> f64 {
        let (w, l) = self.size();
        SHEET_OHM * l as f64 / w as f64
    }

    /// everything drawn, implants included
    pub fn extent(&self) -> Rect {
        if self.across() {
            self.body.grow_xy(IMPLANT_END, rules::SAL_C)
        } else {
            self.body.grow_xy(rules::SAL_C, IMPLANT_END)
        }
    }
}

pub fn check_size(w: i64, l: i64) -> Result<(), ParamError> {
    if !(rules::RPPD_A..=W_MAX).contains(&w) || w % 10 != 0 {
        return Err(ParamError::new(
            "w",
            format!(
                "rppd width must be {} to {} nm in steps of 10 nm, got {}",
                rules::RPPD_A,
                W_MAX,
                w
            ),
        ));
    }
    if !(L_MIN..=L_MAX).contains(&l) || l % 5 != 0 {
        return Err(ParamError::new(
            "l",
            format!(
                "rppd length must be {} to {} nm on the 5 nm grid, got {}",
                L_MIN, L_MAX, l
            ),
        ));
    }
    Ok(())
}

/// Draws an rppd of width w and length l with the lower body edge at (x0, y0): poly heads with a contact
/// bar and Metal1 at both ends, SalBlock over the body, and pSD and EXTBlock over the whole.
pub fn draw(cell: &mut Cell, x0: i64, y0: i64, w: i64, l: i64) -> Resistor {
    let body = Rect::new(x0, y0, x0 + w, y0 + l);
    cell.rect(layers::POLYRES, body);

    let mut heads = [Rect::new(0, 0, 0, 0); 2];
    for (i, (edge, sense)) in [(body.y0, -1), (body.y1, 1)].into_iter().enumerate() {
        let far = edge + sense * HEAD;
        cell.rect(layers::GATPOLY, Rect::new(x0, edge, x0 + w, far));
        let near_cut = edge + sense * rules::SAL_E;
        let far_cut = near_cut + sense * rules::CNT_A;
        cell.rect(
            layers::CONT,
            Rect::new(x0 + rules::CNT_C, near_cut, x0 + w - rules::CNT_C, far_cut),
        );
        let metal = Rect::new(
            x0 + rules::CNT_C - rules::CNTB_H1,
            near_cut - sense * rules::CNT_C,
            x0 + w - rules::CNT_C + rules::CNTB_H1,
            far,
        );
        cell.rect(layers::METAL1, metal);
        heads[i] = metal;
    }

    let salblock = body.grow_xy(rules::SAL_C, 0);
    let implant = body.grow_xy(rules::RPPD_B, IMPLANT_END);
    cell.rect(layers::SALBLOCK, salblock);
    cell.rect(layers::PSD, implant);
    // the kit's deck wants EXTBlock where the kit's own cells draw it, which Magic leaves out
    cell.rect(layers::EXTBLOCK, implant);
    cell.rect(layers::EXTBLOCK, salblock);
    Resistor {
        body,
        low: heads[0],
        high: heads[1],
    }
}

/// Draws an rppd as `draw` does, turned to run along x from its left body edge at (x0, y0), so `low` is
/// the left head and `high` the right one.
pub fn draw_across(cell: &mut Cell, x0: i64, y0: i64, w: i64, l: i64) -> Resistor {
    let across = |r: Rect| Rect::new(r.y0, r.x0, r.y1, r.x1);
    let mut upright = Cell::new("");
    let r = draw(&mut upright, y0, x0, w, l);
    for (layer, shape) in &upright.shapes {
        if let Some(b) = shape.bbox() {
            cell.rect(*layer, across(b));
        }
    }
    Resistor {
        body: across(r.body),
        low: across(r.low),
        high: across(r.high),
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn heads_match_the_kit_geometry() {
        let mut cell = Cell::new("r");
        let r = draw(&mut cell, 0, 0, 500, 2000);
        assert_eq!(r.low, Rect::new(20, -430, 480, -130));
        assert_eq!(r.high, Rect::new(20, 2130, 480, 2430));
        assert!((r.body_ohm() - 1040.0).abs() < 1e-9);
        let cuts: Vec<Rect> = cell
            .shapes
            .iter()
            .filter(|(l, _)| *l == layers::CONT)
            .map(|(_, s)| s.bbox().unwrap())
            .collect();
        assert_eq!(
            cuts,
            [
                Rect::new(70, -360, 430, -200),
                Rect::new(70, 2200, 430, 2360)
            ]
        );
        assert!(cell.shapes.iter().any(|(l, _)| *l == layers::EXTBLOCK));
    }

    #[test]
    fn across_is_the_upright_drawing_turned() {
        let mut cell = Cell::new("r");
        let r = draw_across(&mut cell, 1000, 0, 500, 2000);
        assert_eq!(r.body, Rect::new(1000, 0, 3000, 500));
        assert_eq!(r.low, Rect::new(570, 20, 870, 480));
        assert_eq!(r.high, Rect::new(3130, 20, 3430, 480));
        assert_eq!(r.size(), (500, 2000));
        assert!((r.body_ohm() - 1040.0).abs() < 1e-9);
        assert_eq!(r.extent(), Rect::new(390, -200, 3610, 700));
        let line = r.device("XR", "a", "b", "vss");
        assert_eq!(line.params[0], ("w".to_string(), "0.5u".to_string()));
        assert_eq!(line.params[1], ("l".to_string(), "2u".to_string()));
        let mut upright = Cell::new("u");
        let standing = draw(&mut upright, 0, 1000, 500, 2000);
        assert_eq!(standing.size(), (500, 2000));
        assert_eq!(cell.shapes.len(), upright.shapes.len());
    }

    #[test]
    fn size_limits() {
        assert!(check_size(500, 500).is_ok());
        assert_eq!(check_size(490, 2000).unwrap_err().param, "w");
        assert_eq!(check_size(505, 2000).unwrap_err().param, "w");
        assert_eq!(check_size(500, 495).unwrap_err().param, "l");
    }
}
