//------------------------------------------------------------------------------
// mod.rs  netlist, placement script and GDS emitters
//------------------------------------------------------------------------------

pub mod klayout;
pub mod layout;
pub mod phases;
pub mod spice;
