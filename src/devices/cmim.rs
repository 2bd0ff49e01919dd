use super::ParamError;
use crate::geometry::{snap_down, Rect};
use crate::layout::Cell;
use crate::netlist::Device;
use crate::tech::{layers, rules};

use super::mos::microns;

/// Area capacitance of cap_cmim at the typical corner, fF per um2.
pub const AREA_FF_PER_UM2: f64 = 1.5;
pub const SIDE_MIN: i64 = 2000;
pub const SIDE_MAX: i64 = 75_000;

/// A drawn cap_cmim: the MIM, its Metal5 bottom plate (MINUS) and its TopMetal1 top plate (PLUS).
#[derive(Clone, Copy, Debug)]
pub struct Cap {
    pub mim: Rect,
    pub bottom: Rect,
    pub top: Rect,
}

impl Cap {
    pub fn device(&self, name: &str, plus: &str, minus: &str) -> Device {
        Device::new(name, &[plus, minus], "cap_cmim")
            .param("w", microns(self.mim.width()))
            .param("l", microns(self.mim.height()))
    }

    /// area capacitance alone, fF
    pub fn area_ff(&self) -> f64 {
        AREA_FF_PER_UM2 * (self.mim.area() as f64) / 1e6
    }
}

pub fn check_side(param: &str, side: i64) -> Result<(), ParamError> {
    if !(SIDE_MIN..=SIDE_MAX).contains(&side) || side % 5 != 0 {
        return Err(ParamError::new(
            param,
            format!(
                "plate side must be {} to {} nm on the 5 nm grid, got {}",
                SIDE_MIN, SIDE_MAX, side
            ),
        ));
    }
    Ok(())
}

/// Draws a cap_cmim over `mim`: Vmim on the kit's pitch, TopMetal1 over the vias, Metal5 under the MIM.
pub fn draw(cell: &mut Cell, mim: Rect) -> Cap {
    let (a, gap, enc) = (rules::TV1_A, rules::VMIM_SPACE, rules::MIM_D);
    let fit = |span: i64| (span - 2 * enc + gap) / (a + gap);
    let (nx, ny) = (fit(mim.width()), fit(mim.height()));
    let span_x = nx * a + (nx - 1) * gap;
    let span_y = ny * a + (ny - 1) * gap;
    let x0 = snap_down(mim.x0 + (mim.width() - span_x) / 2);
    let y0 = snap_down(mim.y0 + (mim.height() - span_y) / 2);
    for i in 0..nx {
        for j in 0..ny {
            let x = x0 + i * (a + gap);
            let y = y0 + j * (a + gap);
            cell.rect(layers::VMIM, Rect::new(x, y, x + a, y + a));
        }
    }
    let top = Rect::new(x0, y0, x0 + span_x, y0 + span_y).grow(rules::TV1_D);
    let bottom = mim.grow(rules::MIM_C);
    cell.rect(layers::MIM, mim);
    cell.rect(layers::METAL5, bottom);
    cell.rect(layers::TOPMETAL1, top);
    Cap { mim, bottom, top }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn plates_keep_their_enclosures() {
        let mut cell = Cell::new("c");
        let cap = draw(&mut cell, Rect::new(0, 0, 5000, 5000));
        // 5 um holds four vias on a 1.26 um pitch, as the kit's own cells do
        let vias: Vec<Rect> = cell
            .shapes
            .iter()
            .filter(|(l, _)| *l == layers::VMIM)
            .map(|(_, s)| s.bbox().unwrap())
            .collect();
        assert_eq!(vias.len(), 16);
        for v in &vias {
            assert!(cap.mim.grow(-rules::MIM_D).encloses(v));
            assert!(cap.top.grow(-rules::TV1_D).encloses(v));
        }
        assert!(cap.top.width() >= rules::TM1_A);
        assert_eq!(cap.bottom, cap.mim.grow(600));
        assert!((cap.area_ff() - 37.5).abs() < 1e-9);
        let line = cap.device("XC1", "p", "n1");
        assert_eq!(line.params[0], ("w".to_string(), "5u".to_string()));
    }

    #[test]
    fn side_limits() {
        assert!(check_side("plate_um", 5000).is_ok());
        assert_eq!(check_side("plate_um", 1995).unwrap_err().param, "plate_um");
        assert!(check_side("plate_um", 5002).is_err());
    }
}
