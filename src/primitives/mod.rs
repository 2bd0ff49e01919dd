pub mod cap_array;
pub mod cc_pair;
pub mod current_mirror;
pub mod guard_ring;
pub mod inductor_loop;
pub mod interdigitated_pair;
pub mod mos_array;
pub mod mos_switch;
pub mod npn_quad;
pub mod rppd_string;
pub mod switched_capacitor;
pub mod varactor;

use crate::layout::Library;
use crate::netlist::Subckt;

/// A generated cell: its layout library (subcells first, top cell last) and its netlist, from one placement.
#[derive(Debug)]
pub struct Generated {
    pub top: String,
    pub library: Library,
    pub subckt: Subckt,
    /// the project's own parasitic netlist, written beside the others, for a cell that Magic cannot extract
    pub extracted: Option<String>,
}
