//------------------------------------------------------------------------------
// mod.rs  netlist, placement script and GDS emitters
//------------------------------------------------------------------------------

pub mod benches;
pub mod biasgen_layout;
pub mod klayout;
pub mod geometry;
pub mod integrator_layout;
pub mod layout;
pub mod phases;
pub mod pixel_layout;
pub mod sampler_layout;
pub mod spice;
