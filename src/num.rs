//------------------------------------------------------------------------------
// num.rs  number parsing and formatting, a leaf module
//------------------------------------------------------------------------------

//---- parsing -----------------------------------------------------------------

/// A number with an optional SPICE engineering suffix (f p n u m k).
pub fn parse_eng(s: &str) -> Result<f64, String> {
    let s = s.trim();
    let (num, mult) = match s.chars().last() {
        Some('f') => (&s[..s.len() - 1], 1e-15),
        Some('p') => (&s[..s.len() - 1], 1e-12),
        Some('n') => (&s[..s.len() - 1], 1e-9),
        Some('u') => (&s[..s.len() - 1], 1e-6),
        Some('m') => (&s[..s.len() - 1], 1e-3),
        Some('k') => (&s[..s.len() - 1], 1e3),
        _ => (s, 1.0),
    };
    let v: f64 = num.parse().map_err(|_| format!("garbled number '{s}'"))?;
    if !v.is_finite() {
        return Err(format!("non-finite number '{s}'"));
    }
    Ok(v * mult)
}

/// A length in um: a plain number is um, a SPICE value (1u, 500n) is metres and
/// a trailing "um" is allowed (1um).
pub fn parse_length_um(s: &str) -> Result<f64, String> {
    let t = s.trim();
    let v = if let Some(um) = t.strip_suffix("um") {
        um.trim().parse::<f64>().map_err(|_| format!("garbled length '{s}'"))?
    } else if t.ends_with(|c: char| c.is_ascii_alphabetic()) {
        parse_eng(t).map_err(|_| format!("garbled length '{s}'"))? * 1e6
    } else {
        t.parse::<f64>().map_err(|_| format!("garbled length '{s}'"))?
    };
    if !(v.is_finite() && v > 0.0) {
        return Err(format!("length '{s}' is not a positive number"));
    }
    Ok(v)
}

/// A voltage in V: a plain number or a SPICE value (300m).
pub fn parse_volts(s: &str) -> Result<f64, String> {
    parse_eng(s).map_err(|_| format!("garbled voltage '{s}'"))
}

//---- formatting --------------------------------------------------------------

/// Emitted text: up to 6 decimals, no trailing zeros.
pub fn fmt_num(v: f64) -> String {
    let s = format!("{:.6}", v);
    let s = s.trim_end_matches('0').trim_end_matches('.');
    if s == "-0" { "0".to_string() } else { s.to_string() }
}

/// Printed figures: `digits` significant digits, no trailing zeros, an exponent
/// outside 1e-3 .. 1e6.
pub fn fmt_sig(v: f64, digits: usize) -> String {
    if v == 0.0 || !v.is_finite() {
        return if v == 0.0 { "0".to_string() } else { format!("{v}") };
    }
    let exp = v.abs().log10().floor() as i32;
    if !(-3..6).contains(&exp) {
        let s = format!("{:.*e}", digits.saturating_sub(1), v);
        let (mant, e) = s.split_once('e').unwrap_or((&s, "0"));
        let mant = if mant.contains('.') { mant.trim_end_matches('0').trim_end_matches('.') } else { mant };
        return format!("{mant}e{e}");
    }
    let decimals = (digits as i32 - 1 - exp).max(0) as usize;
    let s = format!("{:.*}", decimals, v);
    let s = if s.contains('.') { s.trim_end_matches('0').trim_end_matches('.').to_string() } else { s };
    if s == "-0" { "0".to_string() } else { s }
}

//---- tests -------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn eng_suffixes() {
        assert_eq!(parse_eng("40p").unwrap(), 40e-12);
        assert!((parse_eng("1.5m").unwrap() - 1.5e-3).abs() < 1e-18);
        assert!((parse_eng("1u").unwrap() - 1e-6).abs() < 1e-20);
        assert!(parse_eng("abc").is_err());
        assert!(parse_eng("").is_err());
        assert!(parse_eng("inf").is_err());
    }

    #[test]
    fn lengths_in_um_or_spice_metres() {
        assert_eq!(parse_length_um("1").unwrap(), 1.0);
        assert!((parse_length_um("1u").unwrap() - 1.0).abs() < 1e-12);
        assert!((parse_length_um("500n").unwrap() - 0.5).abs() < 1e-12);
        assert_eq!(parse_length_um("4um").unwrap(), 4.0);
        assert_eq!(parse_length_um("0.13").unwrap(), 0.13);
        assert!(parse_length_um("1x").is_err());
        assert!(parse_length_um("").is_err());
        assert!(parse_length_um("-1").is_err());
        assert!(parse_length_um("0").is_err());
        assert!((parse_volts("300m").unwrap() - 0.3).abs() < 1e-15);
        assert!(parse_volts("0.3V").is_err());
    }

    #[test]
    fn plain_decimals() {
        assert_eq!(fmt_num(15.8), "15.8");
        assert_eq!(fmt_num(2.0), "2");
        assert_eq!(fmt_num(-0.0000001), "0");
    }

    #[test]
    fn four_significant_digits() {
        assert_eq!(fmt_sig(75.9876, 4), "75.99");
        assert_eq!(fmt_sig(0.123456, 4), "0.1235");
        assert_eq!(fmt_sig(31.0, 4), "31");
        assert_eq!(fmt_sig(1234567.0, 4), "1.235e6");
        assert_eq!(fmt_sig(0.000123456, 4), "1.235e-4");
        assert_eq!(fmt_sig(-2.5, 4), "-2.5");
        assert_eq!(fmt_sig(0.0, 4), "0");
        assert_eq!(fmt_sig(9999.6, 4), "10000");
    }
}
