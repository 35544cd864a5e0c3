//! Emitters: SPICE netlists, the KLayout placement script and the routed GDS.

pub mod klayout;
pub mod layout;
pub mod spice;
