use super::mos_array::{self, Array};
use super::Generated;
use crate::devices::mos::{Finger, Polarity, Unit};
use crate::devices::ParamError;

pub const PORTS: [&str; 5] = ["da", "db", "ga", "gb", "s"];

/// An interdigitated pair in one row, A B A B, with end dummies, inside a guard ring. The centroids
/// coincide along the fingers only; across them B sits one unit pitch right of A.
pub fn generate(
    name: &str,
    polarity: Polarity,
    finger: Finger,
    units: usize,
) -> Result<Generated, ParamError> {
    if units == 0 {
        return Err(ParamError::new("units", "must be at least 1"));
    }
    let a = Unit::new("A", "da", "ga");
    let b = Unit::new("B", "db", "gb");
    let row = (0..2 * units)
        .map(|i| if i % 2 == 0 { a.clone() } else { b.clone() })
        .collect();
    mos_array::generate(&Array {
        name,
        polarity,
        finger,
        source: "s",
        rows: vec![row],
        ports: PORTS.to_vec(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn units_alternate() {
        let g = generate("i", Polarity::Pmos, Finger::new(2000, 1000).unwrap(), 3).unwrap();
        let order: Vec<&str> = g
            .subckt
            .devices
            .iter()
            .map(|d| d.name.split('_').next().unwrap())
            .filter(|n| *n != "XMdummy")
            .collect();
        assert_eq!(
            order,
            ["XMA", "XMA", "XMB", "XMB", "XMA", "XMA", "XMB", "XMB", "XMA", "XMA", "XMB", "XMB"]
        );
        assert_eq!(g.subckt.ports.last().unwrap(), "vdd");
    }

    #[test]
    fn centroids_meet_along_the_fingers_only() {
        use crate::checks::centroid::{check, Axes, DeviceKind, Spec};
        // l = 0.5 um: strip pitch 0.16 + 2 x 0.11 + 0.5 = 0.88 um, so B sits 1.76 um right of A
        let g = generate("i", Polarity::Nmos, Finger::new(1000, 500).unwrap(), 3).unwrap();
        let flat = g.library.flatten("i").unwrap();
        let mut spec = Spec::new(DeviceKind::Mos, &["A", "B"]);
        spec.min_dummies = 4;
        spec.axes = Axes::Y;
        let report = check(&flat, &spec).unwrap();
        assert!(report.passed(), "{}", report);
        assert!((report.worst_dx - 1760.0).abs() < 0.5, "{}", report);
        assert_eq!(report.worst_dy, 0.0);
        assert_eq!(report.dummies, 4);
        assert!(report
            .devices
            .iter()
            .all(|d| d.units == 6 && d.area == 6.0 * 1000.0 * 500.0));
        spec.axes = Axes::Both;
        assert!(!check(&flat, &spec).unwrap().passed());
    }

    #[test]
    fn no_units_is_refused() {
        let f = Finger::new(2000, 1000).unwrap();
        assert_eq!(
            generate("i", Polarity::Nmos, f, 0).unwrap_err().param,
            "units"
        );
    }
}
