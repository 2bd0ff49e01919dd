use super::mos_array::{self, Array};
use super::Generated;
use crate::devices::mos::{Finger, Polarity, Unit};
use crate::devices::ParamError;

pub const PORTS: [&str; 3] = ["in", "out", "s"];

/// Which device each grid position takes, true for the reference. Positions are paired through the
/// grid's centre, so both devices keep their centroid there; the reference takes the innermost pairs
/// and the centre itself when its count is odd.
pub fn arrangement(
    rows: usize,
    cols: usize,
    reference: usize,
) -> Result<Vec<Vec<bool>>, ParamError> {
    let total = rows * cols;
    let output = total - reference.min(total);
    if reference == 0 || output == 0 {
        return Err(ParamError::new(
            "ratio",
            "both devices need at least one unit",
        ));
    }
    let centre = rows % 2 == 1 && cols % 2 == 1;
    if (reference % 2 == 1) && (output % 2 == 1)
        || (reference % 2 == 1 || output % 2 == 1) && !centre
    {
        return Err(ParamError::new(
            "rows",
            format!(
                "{} reference and {} output units cannot both be centred on a {} x {} grid",
                reference, output, rows, cols
            ),
        ));
    }
    let mut grid = vec![vec![false; cols]; rows];
    let (mr, mc) = (rows - 1, cols - 1);
    let mut left = reference;
    if centre && reference % 2 == 1 {
        grid[mr / 2][mc / 2] = true;
        left -= 1;
    }

    // pairs through the centre, nearest first; distances doubled to stay whole
    let mut pairs: Vec<(i64, usize, usize)> = Vec::new();
    for r in 0..rows {
        for c in 0..cols {
            let (rr, cc) = (mr - r, mc - c);
            if (r, c) < (rr, cc) {
                let dr = 2 * r as i64 - mr as i64;
                let dc = 2 * c as i64 - mc as i64;
                pairs.push((dr * dr + dc * dc, r, c));
            }
        }
    }
    pairs.sort();
    for (_, r, c) in pairs.into_iter().take(left / 2) {
        grid[r][c] = true;
        grid[mr - r][mc - c] = true;
    }
    Ok(grid)
}

/// A current mirror of `reference` units to `reference` x `ratio` units, two fingers each, on `rows` rows,
/// with end dummies, inside a guard ring. The reference is diode-connected (in), the output drains to out.
pub fn generate(
    name: &str,
    polarity: Polarity,
    finger: Finger,
    reference: usize,
    ratio: usize,
    rows: usize,
) -> Result<Generated, ParamError> {
    let total = reference * (1 + ratio);
    if rows == 0 || total % rows != 0 {
        return Err(ParamError::new(
            "rows",
            format!("{} units do not fill {} rows", total, rows),
        ));
    }
    let grid = arrangement(rows, total / rows, reference)?;
    let input = Unit::new("ref", "in", "in");
    let output = Unit::new("out", "out", "in");
    let layout_rows = grid
        .iter()
        .map(|row| {
            row.iter()
                .map(|is_ref| {
                    if *is_ref {
                        input.clone()
                    } else {
                        output.clone()
                    }
                })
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

    fn centroid(grid: &[Vec<bool>], want: bool) -> (f64, f64) {
        let mut n = 0.0;
        let (mut x, mut y) = (0.0, 0.0);
        for (r, row) in grid.iter().enumerate() {
            for (c, v) in row.iter().enumerate() {
                if *v == want {
                    n += 1.0;
                    x += c as f64;
                    y += r as f64;
                }
            }
        }
        (x / n, y / n)
    }

    #[test]
    fn reference_sits_at_the_centre() {
        let grid = arrangement(3, 27, 1).unwrap();
        assert!(grid[1][13]);
        assert_eq!(grid.iter().flatten().filter(|v| **v).count(), 1);
        for (rows, cols, reference) in [(1, 6, 2), (1, 5, 1), (2, 4, 2), (3, 3, 3), (1, 5, 4)] {
            let grid = arrangement(rows, cols, reference).unwrap();
            assert_eq!(grid.iter().flatten().filter(|v| **v).count(), reference);
            assert_eq!(
                centroid(&grid, true),
                centroid(&grid, false),
                "{} {} {}",
                rows,
                cols,
                reference
            );
        }
    }

    #[test]
    fn uncentrable_counts_are_refused() {
        assert!(arrangement(1, 6, 1).is_err());
        assert!(arrangement(2, 3, 3).is_err());
        assert!(arrangement(1, 4, 4).is_err());
    }

    #[test]
    fn reference_is_diode_connected() {
        let g = generate(
            "m",
            Polarity::Nmos,
            Finger::new(1000, 500).unwrap(),
            1,
            4,
            1,
        )
        .unwrap();
        let refs: Vec<_> = g
            .subckt
            .devices
            .iter()
            .filter(|d| d.name.starts_with("XMref"))
            .collect();
        assert_eq!(refs.len(), 2);
        assert!(refs.iter().all(|d| d.nodes[..3] == ["in", "in", "s"]));
        assert_eq!(
            g.subckt
                .devices
                .iter()
                .filter(|d| d.name.starts_with("XMout"))
                .count(),
            8
        );
    }
}
