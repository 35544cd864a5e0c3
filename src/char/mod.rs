//! Characterisation from the kit's models: gm/ID tables (and, later, Pelgrom fits).

pub mod gmid;
pub mod pelgrom;
