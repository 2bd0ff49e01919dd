pub mod centroid;
pub mod guard_ring;
