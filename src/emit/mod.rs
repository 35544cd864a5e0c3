//------------------------------------------------------------------------------
// mod.rs  netlist, placement script and GDS emitters
//------------------------------------------------------------------------------

pub mod benches;
pub mod klayout;
pub mod layout;
pub mod phases;
pub mod sampler_layout;
pub mod spice;
