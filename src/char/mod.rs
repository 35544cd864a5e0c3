//------------------------------------------------------------------------------
// mod.rs  characterisation from the kit's models
//------------------------------------------------------------------------------

pub mod gmid;
pub mod noise;
pub mod pelgrom;
pub mod pseudo;
