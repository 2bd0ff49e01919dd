pub mod guard_ring;
pub mod npn_quad;

use crate::layout::Library;
use crate::netlist::Subckt;

/// A generated cell: its layout library (subcells first, top cell last) and its netlist, from one placement.
#[derive(Debug)]
pub struct Generated {
    pub top: String,
    pub library: Library,
    pub subckt: Subckt,
}
