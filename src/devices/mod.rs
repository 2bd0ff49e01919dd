pub mod cmim;
pub mod mos;
pub mod npn13g2;
pub mod rppd;
pub mod tie;
pub mod via;

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub struct ParamError {
    pub param: String,
    pub reason: String,
}

impl ParamError {
    pub fn new(param: &str, reason: impl Into<String>) -> Self {
        ParamError {
            param: param.to_string(),
            reason: reason.into(),
        }
    }
}

impl fmt::Display for ParamError {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(f, "parameter {}: {}", self.param, self.reason)
    }
}

impl std::error::Error for ParamError {}
