//------------------------------------------------------------------------------
// trace.rs  tracer, printed tables and the sizes file
//------------------------------------------------------------------------------

use super::cells::{SWITCHES, Sizes, SwitchStyle, Trace};
use crate::num::fmt_sig;
use std::fmt::Write as _;

//---- tracer ------------------------------------------------------------------

/// Collects trace entries and printed tables while a spec is sized.
#[derive(Default)]
pub struct Tracer {
    pub trace: Vec<Trace>,
    pub tables: Vec<Printed>,
}

impl Tracer {
    pub fn add(&mut self, key: &str, value: f64, unit: &str, source: &str, inputs: &[(&str, f64, &str)]) -> f64 {
        self.trace.push(Trace {
            key: key.to_string(),
            value,
            unit: unit.to_string(),
            source: source.to_string(),
            inputs: inputs
                .iter()
                .map(|(n, v, u)| {
                    if u.is_empty() {
                        format!("{n} = {}", fmt_sig(*v, 4))
                    } else {
                        format!("{n} = {} {u}", fmt_sig(*v, 4))
                    }
                })
                .collect(),
        });
        value
    }

    pub fn table(&mut self, t: Printed) {
        self.tables.push(t);
    }
}

//---- printed tables ----------------------------------------------------------

/// One printed table: a title, a sentence under it, a head and rows of cells.
#[derive(Debug, Clone, PartialEq)]
pub struct Printed {
    pub title: String,
    pub note: String,
    pub head: Vec<String>,
    pub rows: Vec<Vec<String>>,
}

impl Printed {
    pub fn new(title: &str, note: &str, head: &[&str]) -> Printed {
        Printed {
            title: title.to_string(),
            note: note.to_string(),
            head: head.iter().map(|s| s.to_string()).collect(),
            rows: Vec::new(),
        }
    }

    /// A row of a label and numbers, each to 4 significant digits.
    pub fn nums(&mut self, label: &str, values: &[f64]) {
        let mut r = vec![label.to_string()];
        r.extend(values.iter().map(|v| fmt_sig(*v, 4)));
        self.rows.push(r);
    }

    pub fn cells(&mut self, cells: &[String]) {
        self.rows.push(cells.to_vec());
    }

    /// Aligned text: labels left, everything else right.
    pub fn render(&self) -> String {
        let n = self.head.len();
        let width = |i: usize| {
            self.rows
                .iter()
                .filter_map(|r| r.get(i))
                .map(|c| c.chars().count())
                .chain([self.head[i].chars().count()])
                .max()
                .unwrap_or(0)
        };
        let widths: Vec<usize> = (0..n).map(width).collect();
        let line = |r: &[String]| {
            let mut s = String::new();
            for (i, w) in widths.iter().enumerate() {
                let c = r.get(i).map(String::as_str).unwrap_or("");
                if i == 0 {
                    let _ = write!(s, "{c:<w$}");
                } else {
                    let _ = write!(s, "  {c:>w$}");
                }
            }
            s.trim_end().to_string()
        };
        let mut s = format!("\n{}\n", self.title);
        if !self.note.is_empty() {
            let _ = writeln!(s, "{}", self.note);
        }
        let _ = writeln!(s, "{}", line(&self.head));
        for r in &self.rows {
            let _ = writeln!(s, "{}", line(r));
        }
        s
    }
}

//---- sizes file --------------------------------------------------------------

impl Sizes {
    pub fn cell(&self, name: &str) -> Option<&super::cells::Cell> {
        self.cells.iter().find(|c| c.name == name)
    }
    pub fn trace_entry(&self, key: &str) -> Option<&Trace> {
        self.trace.iter().find(|t| t.key == key)
    }

    /// How a switch of SWITCHES is drawn, held against its cell: the NMOS is
    /// there, and the PMOS is there only in a transmission gate. A switch
    /// without a choice, or a cell that disagrees with it, is an error.
    pub fn switch_style(&self, name: &str) -> Result<SwitchStyle, String> {
        let (_, cell_name, _) = SWITCHES
            .iter()
            .find(|s| s.0 == name)
            .ok_or_else(|| format!("sizes: {name} is not a switch that may be drawn NMOS alone"))?;
        let choice = self
            .switches
            .iter()
            .find(|c| c.name == name)
            .ok_or_else(|| format!("sizes: no choice for switch {name}"))?;
        let cell = self.cell(cell_name).ok_or_else(|| format!("sizes: no cell {cell_name}"))?;
        let has = |d: String| cell.devices.iter().any(|x| x.name == d);
        if !has(format!("{name}N")) {
            return Err(format!("{cell_name}: switch {name} has no NMOS {name}N"));
        }
        match (choice.style, has(format!("{name}P"))) {
            (SwitchStyle::Gate, false) => Err(format!("{cell_name}: {name} is a transmission gate without {name}P")),
            (SwitchStyle::NmosOnly, true) => Err(format!("{cell_name}: {name} is an NMOS alone, yet {name}P is drawn")),
            (style, _) => Ok(style),
        }
    }

    /// The printed trace, aligned, values to 4 significant digits.
    pub fn trace_table(&self) -> String {
        let rows: Vec<[String; 5]> = self
            .trace
            .iter()
            .map(|t| [t.key.clone(), fmt_sig(t.value, 4), t.unit.clone(), t.source.clone(), t.inputs.join(", ")])
            .collect();
        let head = ["key", "value", "unit", "from", "inputs"].map(str::to_string);
        let width = |i: usize| rows.iter().map(|r| r[i].chars().count()).chain([head[i].len()]).max().unwrap_or(0);
        let (wk, wv, wu) = (width(0), width(1), width(2));
        let mut s = String::new();
        let mut line = |r: &[String; 5]| {
            let tail = if r[4].is_empty() { r[3].clone() } else { format!("{}  [{}]", r[3], r[4]) };
            let _ = writeln!(s, "{:<wk$}  {:>wv$}  {:<wu$}  {}", r[0], r[1], r[2], tail);
        };
        line(&head);
        for r in &rows {
            line(r);
        }
        s
    }

    /// Serialize for build/sizes.toml, with a header naming the generator.
    pub fn to_toml(&self) -> Result<String, String> {
        let body = toml::to_string(self).map_err(|e| format!("sizes: {e}"))?;
        Ok(format!("# Generated by `ibapixelsizer size` from the spec; do not edit.\n{body}"))
    }

    pub fn from_toml(text: &str, label: &str) -> Result<Sizes, String> {
        toml::from_str(text).map_err(|e| format!("{label}: {e}"))
    }
}
