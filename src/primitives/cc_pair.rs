use super::mos_array::{self, Array};
use super::Generated;
use crate::devices::mos::{Finger, Polarity, Unit};
use crate::devices::ParamError;

pub const PORTS: [&str; 5] = ["da", "db", "ga", "gb", "s"];

/// Units of device A or B along one row: A B B A repeated, then A B if the count is odd, with A and B
/// swapped on odd rows.
pub fn row_pattern(per_row: usize, row: usize) -> Vec<bool> {
    let mut pattern = Vec::new();
    for _ in 0..per_row / 2 {
        pattern.extend([true, false, false, true]);
    }
    if per_row % 2 == 1 {
        pattern.extend([true, false]);
    }
    if row % 2 == 1 {
        pattern.iter_mut().for_each(|a| *a = !*a);
    }
    pattern
}

/// A common-centroid pair: `units` units of two fingers per device over `rows` rows, with end dummies,
/// inside a guard ring.
pub fn generate(
    name: &str,
    polarity: Polarity,
    finger: Finger,
    units: usize,
    rows: usize,
) -> Result<Generated, ParamError> {
    if rows == 0 || units == 0 || units % rows != 0 {
        return Err(ParamError::new(
            "rows",
            format!(
                "{} units per device do not share out over {} rows",
                units, rows
            ),
        ));
    }
    let per_row = units / rows;
    if per_row % 2 == 1 && rows % 2 == 1 {
        return Err(ParamError::new(
            "rows",
            "an odd number of units per row needs an even number of rows",
        ));
    }
    let a = Unit::new("A", "da", "ga");
    let b = Unit::new("B", "db", "gb");
    let layout_rows = (0..rows)
        .map(|r| {
            row_pattern(per_row, r)
                .into_iter()
                .map(|is_a| if is_a { a.clone() } else { b.clone() })
                .collect()
        })
        .collect();
    mos_array::generate(&Array {
        name,
        polarity,
        finger,
        source: "s",
        rows: layout_rows,
        ports: PORTS.to_vec(),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    fn centroid(pattern: &[bool], want: bool) -> f64 {
        let xs: Vec<f64> = pattern
            .iter()
            .enumerate()
            .filter(|(_, a)| **a == want)
            .map(|(i, _)| i as f64)
            .collect();
        xs.iter().sum::<f64>() / xs.len() as f64
    }

    #[test]
    fn one_row_is_symmetric_and_rows_alternate() {
        let p = row_pattern(4, 0);
        assert_eq!(p.len(), 8);
        assert_eq!(centroid(&p, true), centroid(&p, false));
        let odd = row_pattern(1, 1);
        assert_eq!(odd, [false, true]);
    }

    #[test]
    fn netlist_has_both_devices_and_dummies() {
        let g = generate("p", Polarity::Nmos, Finger::new(4000, 2000).unwrap(), 4, 2).unwrap();
        assert_eq!(g.subckt.ports, ["da", "db", "ga", "gb", "s", "vss"]);
        let count = |prefix: &str| {
            g.subckt
                .devices
                .iter()
                .filter(|d| d.name.starts_with(prefix))
                .count()
        };
        assert_eq!(count("XMA_"), 8);
        assert_eq!(count("XMB_"), 8);
        assert_eq!(count("XMdummy_"), 8);
        assert!(g
            .subckt
            .devices
            .iter()
            .all(|d| d.params.iter().all(|(k, _)| k != "m")));
    }

    #[test]
    fn odd_units_in_one_row_are_refused() {
        let f = Finger::new(1000, 500).unwrap();
        assert_eq!(
            generate("p", Polarity::Nmos, f, 3, 1).unwrap_err().param,
            "rows"
        );
        assert_eq!(
            generate("p", Polarity::Nmos, f, 4, 3).unwrap_err().param,
            "rows"
        );
        assert!(generate("p", Polarity::Nmos, f, 2, 2).is_ok());
    }
}
