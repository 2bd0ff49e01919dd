//! Blocks place and route primitives. The VCO has its tank floorplan so far.
pub mod lines;
pub mod vco;
