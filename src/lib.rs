//------------------------------------------------------------------------------
// lib.rs  ibapixelsizer library, one module a stage
//------------------------------------------------------------------------------

pub mod char;
pub mod check;
pub mod emit;
pub mod measure;
pub mod num;
pub mod plot;
pub mod sim;
pub mod size;
pub mod spec;
pub mod tech;
