//! ibapixelsizer: sizes, lays out and characterises a multiplexed active-electrode
//! pixel amplifier on IHP SG13G2. Each stage reads files and writes files
//! ("ibapixelsizer: architecture", section 3).

pub mod char;
pub mod num;
pub mod emit;
pub mod plot;
pub mod sim;
pub mod size;
pub mod spec;
pub mod tech;
