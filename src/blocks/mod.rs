//! Blocks (the VCO and the OTA) place and route primitives; none is laid out yet.
