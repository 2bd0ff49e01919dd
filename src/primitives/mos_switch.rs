use super::mos_array::{self, Array};
use super::Generated;
use crate::devices::mos::{Finger, Polarity, Unit};
use crate::devices::ParamError;

pub const PORTS: [&str; 3] = ["d", "g", "s"];

/// One transistor of `units` units (two fingers each) in a row, with end dummies, inside a guard ring.
pub fn generate(
    name: &str,
    polarity: Polarity,
    finger: Finger,
    units: usize,
) -> Result<Generated, ParamError> {
    if units == 0 {
        return Err(ParamError::new("units", "must be at least 1"));
    }
    let row = vec![Unit::new("M", "d", "g"); units];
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
    fn seven_micron_switch_has_two_fingers() {
        let g = generate("sw", Polarity::Nmos, Finger::new(3500, 130).unwrap(), 1).unwrap();
        let m: Vec<_> = g
            .subckt
            .devices
            .iter()
            .filter(|d| d.name.starts_with("XMM"))
            .collect();
        assert_eq!(m.len(), 2);
        assert_eq!(m[0].params[0], ("w".to_string(), "3.5u".to_string()));
    }
}
