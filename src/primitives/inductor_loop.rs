use super::Generated;
use crate::devices::ParamError;

/// A one-turn inductor2 loop of width `w`, spacing `s` and inner diameter `d`, all in nm.
pub fn generate(name: &str, w: i64, s: i64, d: i64) -> Result<Generated, ParamError> {
    let _ = (name, w, s, d);
    Err(ParamError::new(
        "primitive",
        "the inductor loop is not drawn yet",
    ))
}
