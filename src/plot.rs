//------------------------------------------------------------------------------
// plot.rs  SVG line plots of the device tables
//------------------------------------------------------------------------------

use std::fmt::Write as _;

//---- plot description --------------------------------------------------------

/// Axis mapping
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Scale {
    Linear,
    Log10,
}

/// One line of the plot
#[derive(Debug, Clone, PartialEq)]
pub struct Series {
    /// Legend text
    pub label: String,
    /// (x, y), joined in this order
    pub points: Vec<(f64, f64)>,
}

/// A line plot
#[derive(Debug, Clone, PartialEq)]
pub struct Plot {
    pub title: String,
    /// Footer, the run that made the figure
    pub caption: String,
    pub x_label: String,
    pub y_label: String,
    pub x_scale: Scale,
    pub y_scale: Scale,
    pub series: Vec<Series>,
}

//---- geometry, px ------------------------------------------------------------

const WIDTH:          f64 = 720.0;
const HEIGHT:         f64 = 480.0;
const FRAME_LEFT:     f64 = 80.0;  // right edge follows the legend width
const FRAME_TOP:      f64 = 48.0;
const FRAME_BOTTOM:   f64 = 400.0;
const LEGEND_GAP:     f64 = 14.0;  // frame to legend, legend to edge
const LEGEND_MIN_W:   f64 = 100.0;
const LEGEND_MAX_W:   f64 = 260.0;
const LEGEND_FONT_PX: f64 = 11.0;
const GLYPH_W_PER_PX: f64 = 0.6;   // mean sans-serif glyph width, em
const LEGEND_ROW:     f64 = 18.0;
const LEGEND_SWATCH:  f64 = 22.0;
const TICK_LEN:       f64 = 5.0;

// tab10 cycle, restarting at series 11
const COLOURS: [&str; 10] = [
    "#1f77b4", "#ff7f0e", "#2ca02c", "#d62728", "#9467bd", "#8c564b", "#e377c2", "#7f7f7f",
    "#bcbd22", "#17becf",
];

//---- axis --------------------------------------------------------------------

/// Positions t are values on a Linear axis and log10 of values on a Log10 axis.
/// Ticks are (t, label).
struct Axis {
    scale: Scale,
    t_lo: f64,
    t_hi: f64,
    ticks: Vec<(f64, String)>,
}

impl Axis {
    /// Value to frame fraction 0..1
    fn frac(&self, v: f64) -> f64 {
        let t = match self.scale {
            Scale::Linear => v,
            Scale::Log10 => v.log10(),
        };
        (t - self.t_lo) / (self.t_hi - self.t_lo)
    }

    /// Position t to frame fraction
    fn frac_t(&self, t: f64) -> f64 {
        (t - self.t_lo) / (self.t_hi - self.t_lo)
    }
}

//---- rendering ---------------------------------------------------------------

impl Plot {
    /// The same plot gives the same bytes: coordinates have 2 decimals and tick
    /// labels are built from integers, not from float printing.
    pub fn to_svg(&self) -> Result<String, String> {
        if self.series.is_empty() {
            return Err(format!("plot \"{}\": no series", self.title));
        }
        for s in &self.series {
            check_series(s, self.x_scale, self.y_scale)?;
        }
        let xs = self
            .series
            .iter()
            .flat_map(|s| s.points.iter().map(|p| p.0));
        let ys = self
            .series
            .iter()
            .flat_map(|s| s.points.iter().map(|p| p.1));
        let x_axis = make_axis(self.x_scale, min_max(xs))
            .map_err(|e| format!("plot \"{}\": x axis: {e}", self.title))?;
        let y_axis = make_axis(self.y_scale, min_max(ys))
            .map_err(|e| format!("plot \"{}\": y axis: {e}", self.title))?;

        // legend width from the longest label
        let max_chars = self
            .series
            .iter()
            .map(|s| s.label.chars().count())
            .max()
            .unwrap_or(0) as f64;
        let legend_w = (LEGEND_SWATCH + 24.0 + max_chars * LEGEND_FONT_PX * GLYPH_W_PER_PX)
            .clamp(LEGEND_MIN_W, LEGEND_MAX_W);
        let legend_x = WIDTH - LEGEND_GAP - legend_w;
        let frame_right = legend_x - LEGEND_GAP;
        let frame_w = frame_right - FRAME_LEFT;
        let frame_h = FRAME_BOTTOM - FRAME_TOP;
        let px = |v: f64| FRAME_LEFT + x_axis.frac(v) * frame_w;
        let py = |v: f64| FRAME_BOTTOM - y_axis.frac(v) * frame_h;

        let mut o = String::new();
        o.push_str("<?xml version=\"1.0\" encoding=\"UTF-8\"?>\n");
        let _ = writeln!(
            o,
            "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"{w}\" height=\"{h}\" \
             viewBox=\"0 0 {w} {h}\" font-family=\"sans-serif\">",
            w = WIDTH as u32,
            h = HEIGHT as u32
        );
        let _ = writeln!(o, "<title>{}</title>", escape(&self.title));
        let _ = writeln!(
            o,
            "<rect x=\"0\" y=\"0\" width=\"{}\" height=\"{}\" fill=\"#ffffff\"/>",
            WIDTH as u32, HEIGHT as u32
        );

        // grid
        o.push_str("<g class=\"grid\" stroke=\"#dddddd\" stroke-width=\"1\">\n");
        for (t, _) in &x_axis.ticks {
            let x = FRAME_LEFT + x_axis.frac_t(*t) * frame_w;
            let _ = writeln!(
                o,
                "<line x1=\"{x}\" y1=\"{y1}\" x2=\"{x}\" y2=\"{y2}\"/>",
                x = f2(x),
                y1 = f2(FRAME_TOP),
                y2 = f2(FRAME_BOTTOM)
            );
        }
        for (t, _) in &y_axis.ticks {
            let y = FRAME_BOTTOM - y_axis.frac_t(*t) * frame_h;
            let _ = writeln!(
                o,
                "<line x1=\"{x1}\" y1=\"{y}\" x2=\"{x2}\" y2=\"{y}\"/>",
                x1 = f2(FRAME_LEFT),
                x2 = f2(frame_right),
                y = f2(y)
            );
        }
        o.push_str("</g>\n");

        // ticks and tick labels
        o.push_str("<g class=\"ticks\" stroke=\"#000000\" stroke-width=\"1\">\n");
        for (t, _) in &x_axis.ticks {
            let x = FRAME_LEFT + x_axis.frac_t(*t) * frame_w;
            let _ = writeln!(
                o,
                "<line x1=\"{x}\" y1=\"{y1}\" x2=\"{x}\" y2=\"{y2}\"/>",
                x = f2(x),
                y1 = f2(FRAME_BOTTOM),
                y2 = f2(FRAME_BOTTOM + TICK_LEN)
            );
        }
        for (t, _) in &y_axis.ticks {
            let y = FRAME_BOTTOM - y_axis.frac_t(*t) * frame_h;
            let _ = writeln!(
                o,
                "<line x1=\"{x1}\" y1=\"{y}\" x2=\"{x2}\" y2=\"{y}\"/>",
                x1 = f2(FRAME_LEFT - TICK_LEN),
                x2 = f2(FRAME_LEFT),
                y = f2(y)
            );
        }
        o.push_str("</g>\n");
        o.push_str("<g class=\"tick-labels\" font-size=\"11\" fill=\"#000000\">\n");
        for (t, label) in &x_axis.ticks {
            let x = FRAME_LEFT + x_axis.frac_t(*t) * frame_w;
            let _ = writeln!(
                o,
                "<text x=\"{}\" y=\"{}\" text-anchor=\"middle\">{}</text>",
                f2(x),
                f2(FRAME_BOTTOM + TICK_LEN + 13.0),
                escape(label)
            );
        }
        for (t, label) in &y_axis.ticks {
            let y = FRAME_BOTTOM - y_axis.frac_t(*t) * frame_h;
            let _ = writeln!(
                o,
                "<text x=\"{}\" y=\"{}\" text-anchor=\"end\">{}</text>",
                f2(FRAME_LEFT - TICK_LEN - 3.0),
                f2(y + 4.0),
                escape(label)
            );
        }
        o.push_str("</g>\n");

        // series
        for (i, s) in self.series.iter().enumerate() {
            let colour = COLOURS[i % COLOURS.len()];
            let mut pts = String::new();
            for (j, &(x, y)) in s.points.iter().enumerate() {
                if j > 0 {
                    pts.push(' ');
                }
                let _ = write!(pts, "{},{}", f2(px(x)), f2(py(y)));
            }
            let _ = writeln!(
                o,
                "<polyline class=\"series\" fill=\"none\" stroke=\"{colour}\" stroke-width=\"1.5\" \
                 stroke-linejoin=\"round\" points=\"{pts}\"/>"
            );
        }

        // frame, over grid and lines
        let _ = writeln!(
            o,
            "<rect class=\"frame\" x=\"{}\" y=\"{}\" width=\"{}\" height=\"{}\" fill=\"none\" \
             stroke=\"#000000\" stroke-width=\"1\"/>",
            f2(FRAME_LEFT),
            f2(FRAME_TOP),
            f2(frame_w),
            f2(frame_h)
        );

        // legend
        let legend_h = 8.0 + LEGEND_ROW * self.series.len() as f64;
        let _ = writeln!(
            o,
            "<g class=\"legend\" font-size=\"{}\">",
            LEGEND_FONT_PX as u32
        );
        let _ = writeln!(
            o,
            "<rect x=\"{}\" y=\"{}\" width=\"{}\" height=\"{}\" fill=\"#ffffff\" stroke=\"#888888\" \
             stroke-width=\"1\"/>",
            f2(legend_x),
            f2(FRAME_TOP),
            f2(legend_w),
            f2(legend_h)
        );
        for (i, s) in self.series.iter().enumerate() {
            let colour = COLOURS[i % COLOURS.len()];
            let row_y = FRAME_TOP + 4.0 + LEGEND_ROW * (i as f64 + 0.5);
            let _ = writeln!(
                o,
                "<line x1=\"{}\" y1=\"{y}\" x2=\"{}\" y2=\"{y}\" stroke=\"{colour}\" \
                 stroke-width=\"2\"/>",
                f2(legend_x + 6.0),
                f2(legend_x + 6.0 + LEGEND_SWATCH),
                y = f2(row_y)
            );
            let _ = writeln!(
                o,
                "<text x=\"{}\" y=\"{}\" fill=\"{colour}\">{}</text>",
                f2(legend_x + 12.0 + LEGEND_SWATCH),
                f2(row_y + 4.0),
                escape(&s.label)
            );
        }
        o.push_str("</g>\n");

        // axis labels, title and caption
        let _ = writeln!(
            o,
            "<text class=\"x-label\" x=\"{}\" y=\"{}\" font-size=\"13\" text-anchor=\"middle\">{}</text>",
            f2(FRAME_LEFT + frame_w / 2.0),
            f2(FRAME_BOTTOM + 42.0),
            escape(&self.x_label)
        );
        let y_mid = FRAME_TOP + frame_h / 2.0;
        let _ = writeln!(
            o,
            "<text class=\"y-label\" x=\"{x}\" y=\"{y}\" font-size=\"13\" text-anchor=\"middle\" \
             transform=\"rotate(-90 {x} {y})\">{}</text>",
            escape(&self.y_label),
            x = f2(20.0),
            y = f2(y_mid)
        );
        let _ = writeln!(
            o,
            "<text class=\"title\" x=\"{}\" y=\"{}\" font-size=\"15\" font-weight=\"bold\" \
             text-anchor=\"middle\">{}</text>",
            f2(WIDTH / 2.0),
            f2(28.0),
            escape(&self.title)
        );
        let _ = writeln!(
            o,
            "<text class=\"caption\" x=\"{}\" y=\"{}\" font-size=\"10\" fill=\"#444444\">{}</text>",
            f2(10.0),
            f2(HEIGHT - 12.0),
            escape(&self.caption)
        );
        o.push_str("</svg>\n");
        Ok(o)
    }
}

//---- checks ------------------------------------------------------------------

/// Rejects a series that cannot be drawn without dropping or moving points.
fn check_series(s: &Series, xs: Scale, ys: Scale) -> Result<(), String> {
    if s.points.len() < 2 {
        return Err(format!(
            "series \"{}\": {} point(s), at least 2 needed",
            s.label,
            s.points.len()
        ));
    }
    for (i, &(x, y)) in s.points.iter().enumerate() {
        for (name, v, scale) in [("x", x, xs), ("y", y, ys)] {
            if !v.is_finite() {
                return Err(format!(
                    "series \"{}\": point {i} has {name} = {v}, not a finite number",
                    s.label
                ));
            }
            if scale == Scale::Log10 && v <= 0.0 {
                return Err(format!(
                    "series \"{}\": point {i} has {name} = {v}, not > 0 on a Log10 axis",
                    s.label
                ));
            }
        }
    }
    Ok(())
}

fn min_max(vals: impl Iterator<Item = f64>) -> (f64, f64) {
    vals.fold((f64::INFINITY, f64::NEG_INFINITY), |(lo, hi), v| {
        (lo.min(v), hi.max(v))
    })
}

//---- axis ranges -------------------------------------------------------------

/// Pads a zero (or float-noise) range: +-10 % of the value, or +-1 for 0.
fn pad_range(lo: f64, hi: f64) -> (f64, f64) {
    let mag = lo.abs().max(hi.abs());
    if hi - lo > 1e-12 * mag {
        (lo, hi)
    } else if mag == 0.0 {
        (-1.0, 1.0)
    } else {
        let mid = 0.5 * (lo + hi);
        (mid - 0.1 * mid.abs(), mid + 0.1 * mid.abs())
    }
}

/// Float noise snapped to integers
fn snap(q: f64) -> f64 {
    let r = q.round();
    if (q - r).abs() <= 1e-9 * r.abs().max(1.0) {
        r
    } else {
        q
    }
}

/// Log10 spans whole decades, one tick each. Linear ticks are 1, 2 or 5 x 10^k.
fn make_axis(scale: Scale, (lo, hi): (f64, f64)) -> Result<Axis, String> {
    let (lo, hi) = pad_range(lo, hi);
    match scale {
        Scale::Log10 => {
            let d_lo = snap(lo.log10()).floor() as i32;
            let mut d_hi = snap(hi.log10()).ceil() as i32;
            if d_hi <= d_lo {
                d_hi = d_lo + 1;
            }
            let ticks = (d_lo..=d_hi)
                .map(|d| (d as f64, format!("1e{d}")))
                .collect();
            Ok(Axis {
                scale,
                t_lo: d_lo as f64,
                t_hi: d_hi as f64,
                ticks,
            })
        }
        Scale::Linear => {
            let span = hi - lo;
            if !span.is_finite() {
                return Err(format!("data range {lo} .. {hi} is too large to plot"));
            }
            let (m, k, i_lo, i_hi) = linear_ticks(lo, hi);
            let value = |n: i64| step_value(n, k);
            let ticks = (i_lo..=i_hi)
                .map(|i| (value(i * m), tick_label(i * m, k, lo, hi)))
                .collect();
            Ok(Axis {
                scale,
                t_lo: value(i_lo * m),
                t_hi: value(i_hi * m),
                ticks,
            })
        }
    }
}

/// n x 10^k, computed by one correctly rounded multiplication or division.
fn step_value(n: i64, k: i32) -> f64 {
    if k >= 0 {
        n as f64 * 10f64.powi(k)
    } else {
        n as f64 / 10f64.powi(-k)
    }
}

/// Chooses a step m x 10^k (m in 1, 2, 5) and tick indices i_lo..=i_hi (tick i is at
/// i x step) so that the ticks cover [lo, hi] and number 5 to 8.
fn linear_ticks(lo: f64, hi: f64) -> (i64, i32, i64, i64) {
    let span = hi - lo;
    let k0 = span.log10().floor() as i32 + 1;
    let cover = |m: i64, k: i32| {
        let step = step_value(m, k);
        let i_lo = snap(lo / step).floor() as i64;
        let i_hi = snap(hi / step).ceil() as i64;
        (i_lo, i_hi)
    };
    // Candidates from large to small; the first (step >= 10 x span) gives <= 3 ticks.
    let mut prev: Option<(i64, i32, i64, i64)> = None;
    for k in (k0 - 4..=k0).rev() {
        for m in [5i64, 2, 1] {
            let (i_lo, i_hi) = cover(m, k);
            let n = i_hi - i_lo + 1;
            if n >= 5 {
                if n <= 8 {
                    return (m, k, i_lo, i_hi);
                }
                if let Some((pm, pk, mut a, mut b)) = prev {
                    // Extend the larger step's range by whole steps to 5 ticks, keeping
                    // 0 as an end if the data do not cross it.
                    let mut up = true;
                    while b - a + 1 < 5 {
                        let hi_blocked = b == 0 && hi <= 0.0;
                        let lo_blocked = a == 0 && lo >= 0.0;
                        if (up && !hi_blocked) || lo_blocked {
                            b += 1;
                        } else {
                            a -= 1;
                        }
                        up = !up;
                    }
                    return (pm, pk, a, b);
                }
                return (m, k, i_lo, i_hi);
            }
            prev = Some((m, k, i_lo, i_hi));
        }
    }
    // Not reached: the smallest candidate step is <= span / 1000.
    let (m, k, a, b) = prev.expect("candidates are not empty");
    (m, k, a, b)
}

//---- text --------------------------------------------------------------------

/// Label of the tick n x 10^k, built from the integer n. Plain decimals with -k
/// places, or mantissa-exponent form (2.5e-7) for steps below 1e-3 or ticks of
/// magnitude >= 1e6.
fn tick_label(n: i64, k: i32, lo: f64, hi: f64) -> String {
    let big = lo.abs().max(hi.abs()) >= 1e6;
    let neg = n < 0;
    let digits = n.unsigned_abs().to_string();
    let sign = if neg { "-" } else { "" };
    if n == 0 {
        return if k < 0 && !(k < -3 || big) {
            format!("0.{}", "0".repeat((-k) as usize))
        } else {
            "0".to_string()
        };
    }
    if k < -3 || big {
        let exp = k + digits.len() as i32 - 1;
        let (head, tail) = digits.split_at(1);
        let tail = tail.trim_end_matches('0');
        if tail.is_empty() {
            format!("{sign}{head}e{exp}")
        } else {
            format!("{sign}{head}.{tail}e{exp}")
        }
    } else if k >= 0 {
        format!("{sign}{digits}{}", "0".repeat(k as usize))
    } else {
        let places = (-k) as usize;
        let padded = format!("{:0>width$}", digits, width = places + 1);
        let (int, frac) = padded.split_at(padded.len() - places);
        format!("{sign}{int}.{frac}")
    }
}

/// A coordinate with 2 decimals, never "-0.00".
fn f2(v: f64) -> String {
    let s = format!("{v:.2}");
    if s == "-0.00" { "0.00".to_string() } else { s }
}

/// SVG text escaping
fn escape(s: &str) -> String {
    let mut o = String::with_capacity(s.len());
    for c in s.chars() {
        match c {
            '&' => o.push_str("&amp;"),
            '<' => o.push_str("&lt;"),
            '>' => o.push_str("&gt;"),
            _ => o.push(c),
        }
    }
    o
}

//---- tests -------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    fn labels(scale: Scale, lo: f64, hi: f64) -> Vec<String> {
        make_axis(scale, (lo, hi))
            .unwrap()
            .ticks
            .into_iter()
            .map(|t| t.1)
            .collect()
    }

    #[test]
    fn linear_ticks_are_nice_and_5_to_8() {
        assert_eq!(
            labels(Scale::Linear, 0.0, 10.0),
            ["0", "2", "4", "6", "8", "10"]
        );
        assert_eq!(
            labels(Scale::Linear, 0.1, 0.3),
            ["0.10", "0.15", "0.20", "0.25", "0.30"]
        );
        for &(lo, hi) in &[
            (0.1, 14.9),
            (0.0, 1.0),
            (-3.3, 7.7),
            (3.0, 28.0),
            (1e-7, 9.9e-7),
            (2e6, 3.1e6),
            (-5.0, -4.0),
            (17.0, 17.0),
            (0.0, 0.0),
        ] {
            let a = make_axis(Scale::Linear, (lo, hi)).unwrap();
            let n = a.ticks.len();
            assert!((5..=8).contains(&n), "{lo}..{hi}: {n} ticks");
            assert!(a.t_lo <= lo && a.t_hi >= hi, "{lo}..{hi}");
        }
        assert_eq!(labels(Scale::Linear, 1e-7, 9.9e-7)[1], "2e-7");
    }

    #[test]
    fn log_ticks_are_decades() {
        assert_eq!(
            labels(Scale::Log10, 1e-6, 1e-3),
            ["1e-6", "1e-5", "1e-4", "1e-3"]
        );
        assert_eq!(labels(Scale::Log10, 10.0, 10.0), ["1e0", "1e1", "1e2"]);
    }
}
