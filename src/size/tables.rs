//------------------------------------------------------------------------------
// tables.rs  gm/ID, noise and Pelgrom inputs of the sizer
//------------------------------------------------------------------------------

use super::cells::{MODEL_NMOS, MODEL_PMOS};
use crate::char::gmid::{load_table_on, minimum, narrow, wide, Table};
use crate::char::noise::{load_noise_table, NoiseTable};
use std::path::Path;

//---- corners -----------------------------------------------------------------

/// The corners every row of the specification is judged at.
pub const JUDGED_CORNERS: [&str; 6] = ["tt_27", "tt_45", "ff_27", "ff_45", "ss_27", "ss_45"];

/// Every corner the tables hold; the headroom table is printed at all ten.
pub const TABLE_CORNERS: [&str; 10] = ["tt_27", "tt_45", "ff_27", "ff_45", "ss_27", "ss_45", "sf_27", "sf_45", "fs_27", "fs_45"];

/// NMOS or PMOS.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Kind {
    N,
    P,
}

impl Kind {
    pub fn model(self) -> &'static str {
        match self {
            Kind::N => MODEL_NMOS,
            Kind::P => MODEL_PMOS,
        }
    }
    pub fn other(self) -> Kind {
        match self {
            Kind::N => Kind::P,
            Kind::P => Kind::N,
        }
    }
}

/// The characterised finger widths: every MOS is drawn in fingers of one of them,
/// because the kit's current per width moves with the finger width.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Finger {
    Wide,
    Narrow,
    Minimum,
}

//---- one corner --------------------------------------------------------------

/// One corner's gm/ID tables at the three finger widths and its noise tables.
pub struct CornerTables {
    pub corner: String,
    pub temp_c: f64,
    pub nmos: [Table; 3],
    pub pmos: [Table; 3],
    pub nmos_noise: NoiseTable,
    pub pmos_noise: NoiseTable,
}

impl CornerTables {
    pub fn load(dir: &Path, corner: &str) -> Result<CornerTables, String> {
        let temp_c = corner
            .rsplit_once('_')
            .and_then(|(_, t)| t.parse::<f64>().ok())
            .ok_or_else(|| format!("corner `{corner}` has no temperature"))?;
        let three = |model: &str| -> Result<[Table; 3], String> {
            Ok([load_table_on(dir, model, corner, &wide())?, load_table_on(dir, model, corner, &narrow())?, load_table_on(dir, model, corner, &minimum())?])
        };
        Ok(CornerTables {
            corner: corner.to_string(),
            temp_c,
            nmos: three(MODEL_NMOS)?,
            pmos: three(MODEL_PMOS)?,
            nmos_noise: load_noise_table(dir, MODEL_NMOS, corner)?,
            pmos_noise: load_noise_table(dir, MODEL_PMOS, corner)?,
        })
    }

    pub fn table(&self, kind: Kind, finger: Finger) -> &Table {
        let i = match finger {
            Finger::Wide => 0,
            Finger::Narrow => 1,
            Finger::Minimum => 2,
        };
        match kind {
            Kind::N => &self.nmos[i],
            Kind::P => &self.pmos[i],
        }
    }

    pub fn noise(&self, kind: Kind) -> &NoiseTable {
        match kind {
            Kind::N => &self.nmos_noise,
            Kind::P => &self.pmos_noise,
        }
    }

    /// Thermal voltage kT/q in V.
    pub fn ut(&self) -> f64 {
        thermal_voltage(self.temp_c)
    }

    pub fn judged(&self) -> bool {
        JUDGED_CORNERS.contains(&self.corner.as_str())
    }
}

pub const BOLTZMANN: f64 = 1.380649e-23;
pub const CHARGE: f64    = 1.602176634e-19;

pub fn kelvin(temp_c: f64) -> f64 {
    temp_c + 273.15
}

pub fn thermal_voltage(temp_c: f64) -> f64 {
    BOLTZMANN * kelvin(temp_c) / CHARGE
}

//---- all corners -------------------------------------------------------------

/// Every table corner; the look-ups that set sizes use the sizing corner.
pub struct SizingTables {
    pub sizing: String,
    pub corners: Vec<CornerTables>,
}

impl SizingTables {
    pub fn load(dir: &Path, sizing_corner: &str) -> Result<SizingTables, String> {
        if !TABLE_CORNERS.contains(&sizing_corner) {
            return Err(format!("sizing corner `{sizing_corner}` is not a table corner"));
        }
        Ok(SizingTables {
            sizing: sizing_corner.to_string(),
            corners: TABLE_CORNERS.iter().map(|c| CornerTables::load(dir, c)).collect::<Result<_, _>>()?,
        })
    }

    pub fn at(&self, corner: &str) -> Result<&CornerTables, String> {
        self.corners.iter().find(|c| c.corner == corner).ok_or_else(|| format!("no tables at corner {corner}"))
    }

    pub fn sizing(&self) -> &CornerTables {
        self.at(&self.sizing).expect("the sizing corner is loaded")
    }

    pub fn judged(&self) -> impl Iterator<Item = &CornerTables> {
        self.corners.iter().filter(|c| c.judged())
    }
}

//---- mismatch ----------------------------------------------------------------

/// The Pelgrom coefficients of fit-pelgrom.
pub struct Mismatch {
    pub nmos: crate::char::pelgrom::Coefficients,
    pub pmos: crate::char::pelgrom::Coefficients,
    pub label: String,
}

impl Mismatch {
    pub fn load(path: &Path) -> Result<Mismatch, String> {
        let label = path.display().to_string();
        let text = std::fs::read_to_string(path).map_err(|e| format!("{label}: {e}"))?;
        Ok(Mismatch {
            nmos: crate::char::pelgrom::read_coefficients(&text, &label, MODEL_NMOS)?,
            pmos: crate::char::pelgrom::read_coefficients(&text, &label, MODEL_PMOS)?,
            label,
        })
    }

    pub fn of(&self, kind: Kind) -> &crate::char::pelgrom::Coefficients {
        match kind {
            Kind::N => &self.nmos,
            Kind::P => &self.pmos,
        }
    }
}

//---- worst picks -------------------------------------------------------------

/// The corner and value of the greatest figure; the first of equal values wins.
/// A figure that is not a number gives none, so that it is never passed over.
pub fn greatest<'a>(values: &[(&'a str, f64)]) -> Option<(&'a str, f64)> {
    if values.iter().any(|(_, v)| v.is_nan()) {
        return None;
    }
    values.iter().copied().fold(None, |best, (c, v)| match best {
        Some((_, b)) if b >= v => best,
        _ => Some((c, v)),
    })
}

/// The corner and value of the least figure; the first of equal values wins.
/// A figure that is not a number gives none.
pub fn least<'a>(values: &[(&'a str, f64)]) -> Option<(&'a str, f64)> {
    if values.iter().any(|(_, v)| v.is_nan()) {
        return None;
    }
    values.iter().copied().fold(None, |best, (c, v)| match best {
        Some((_, b)) if b <= v => best,
        _ => Some((c, v)),
    })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn greatest_and_least_in_both_orders() {
        let a = [("tt_27", 1.0), ("ss_45", 2.0)];
        let b = [("ss_45", 2.0), ("tt_27", 1.0)];
        assert_eq!(greatest(&a), Some(("ss_45", 2.0)));
        assert_eq!(greatest(&b), Some(("ss_45", 2.0)));
        assert_eq!(least(&a), Some(("tt_27", 1.0)));
        assert_eq!(least(&b), Some(("tt_27", 1.0)));
        assert_eq!(greatest(&[]), None);
    }

    #[test]
    fn thermal_voltage_at_27_c() {
        assert!((thermal_voltage(27.0) - 0.025865).abs() < 1e-5);
    }
}
