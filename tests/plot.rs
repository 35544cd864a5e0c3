//------------------------------------------------------------------------------
// plot.rs  SVG line-plot writer, content and errors
//------------------------------------------------------------------------------

use ibapixelsizer::plot::{Plot, Scale, Series};

//---- helpers -----------------------------------------------------------------

fn series(label: &str, points: &[(f64, f64)]) -> Series {
    Series {
        label: label.to_string(),
        points: points.to_vec(),
    }
}

fn plot(x_scale: Scale, y_scale: Scale, series: Vec<Series>) -> Plot {
    Plot {
        title: "gm/ID vs ID/W".to_string(),
        caption: "run: ibapixelsizer characterise -j 8 (tables data/gmid/..., tt_27)".to_string(),
        x_label: "ID/W (A/um)".to_string(),
        y_label: "gm/ID (1/V)".to_string(),
        x_scale,
        y_scale,
        series,
    }
}

fn two_series() -> Plot {
    plot(
        Scale::Log10,
        Scale::Linear,
        vec![
            series("nmos L=0.13u", &[(1e-9, 28.0), (1e-7, 22.5), (1e-5, 9.0)]),
            series("pmos L=0.13u", &[(2e-9, 27.0), (3e-7, 19.0), (4e-6, 7.5)]),
        ],
    )
}

// attribute `name` of the first element starting with `tag_start`
fn attr<'a>(svg: &'a str, tag_start: &str, name: &str) -> &'a str {
    let at = svg
        .find(tag_start)
        .unwrap_or_else(|| panic!("no `{tag_start}` in the SVG"));
    let rest = &svg[at..];
    let end = rest.find('>').expect("unterminated element");
    let elem = &rest[..end];
    let key = format!(" {name}=\"");
    let a = elem
        .find(&key)
        .unwrap_or_else(|| panic!("no {name} on `{elem}`"))
        + key.len();
    let b = elem[a..].find('"').expect("unterminated attribute") + a;
    &elem[a..b]
}

fn num(s: &str) -> f64 {
    s.parse()
        .unwrap_or_else(|e| panic!("`{s}` is not a number: {e}"))
}

fn frame_centre(svg: &str) -> (f64, f64) {
    let x = num(attr(svg, "<rect class=\"frame\"", "x"));
    let y = num(attr(svg, "<rect class=\"frame\"", "y"));
    let w = num(attr(svg, "<rect class=\"frame\"", "width"));
    let h = num(attr(svg, "<rect class=\"frame\"", "height"));
    (x + w / 2.0, y + h / 2.0)
}

fn first_point(svg: &str) -> (f64, f64) {
    let pts = attr(svg, "<polyline", "points");
    let first = pts.split(' ').next().expect("empty points");
    let (x, y) = first.split_once(',').expect("point without comma");
    (num(x), num(y))
}

fn expect_err(p: &Plot, needle: &str) -> String {
    match p.to_svg() {
        Ok(_) => panic!("expected an error naming `{needle}`, got an SVG"),
        Err(e) => {
            assert!(e.contains(needle), "error `{e}` does not name `{needle}`");
            e
        }
    }
}

//---- content -----------------------------------------------------------------

#[test]
fn two_series_log_x_linear_y() {
    let svg = two_series().to_svg().expect("plot renders");
    assert!(svg.starts_with("<?xml"));
    assert!(svg.contains("<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"720\" height=\"480\""));
    assert_eq!(svg.matches("<polyline").count(), 2);
    assert!(svg.contains(">nmos L=0.13u</text>"));
    assert!(svg.contains(">pmos L=0.13u</text>"));
    assert!(
        svg.contains(">run: ibapixelsizer characterise -j 8 (tables data/gmid/..., tt_27)</text>")
    );
    assert!(svg.contains(">gm/ID vs ID/W</text>"));
    assert!(svg.contains(">ID/W (A/um)</text>"));
    assert!(svg.contains(">gm/ID (1/V)</text>"));

    // one tick per decade
    for d in -9..=-5 {
        assert!(svg.contains(&format!(">1e{d}</text>")), "tick 1e{d}");
    }
    assert!(!svg.contains(">1e-10</text>") && !svg.contains(">1e-4</text>"));

    // system font only
    assert!(svg.contains("font-family=\"sans-serif\""));
    assert!(!svg.contains("@font-face"));
}

#[test]
fn same_plot_same_bytes() {
    let a = two_series().to_svg().unwrap();
    let b = two_series().to_svg().unwrap();
    assert_eq!(a, b);
}

#[test]
fn text_is_escaped() {
    let mut p = two_series();
    p.series[0].label = "a<b & c>d".to_string();
    let svg = p.to_svg().unwrap();
    assert!(svg.contains(">a&lt;b &amp; c&gt;d</text>"));
    assert!(!svg.contains("a<b"));
}

//---- errors ------------------------------------------------------------------

#[test]
fn error_no_series() {
    let p = plot(Scale::Linear, Scale::Linear, vec![]);
    expect_err(&p, "no series");
}

#[test]
fn error_too_few_points() {
    let p = plot(
        Scale::Linear,
        Scale::Linear,
        vec![
            series("ok", &[(0.0, 1.0), (1.0, 2.0)]),
            series("lonely", &[(0.0, 1.0)]),
        ],
    );
    expect_err(&p, "\"lonely\"");
    let p = plot(Scale::Linear, Scale::Linear, vec![series("empty", &[])]);
    expect_err(&p, "\"empty\"");
}

#[test]
fn error_nan_and_infinite() {
    for (label, pt) in [
        ("nan x", (f64::NAN, 1.0)),
        ("nan y", (1.0, f64::NAN)),
        ("inf x", (f64::INFINITY, 1.0)),
        ("minus inf y", (1.0, f64::NEG_INFINITY)),
    ] {
        let p = plot(
            Scale::Linear,
            Scale::Linear,
            vec![series(label, &[(0.5, 0.5), pt])],
        );
        expect_err(&p, &format!("\"{label}\""));
    }
}

#[test]
fn error_non_positive_on_log_axis() {
    let p = plot(
        Scale::Log10,
        Scale::Linear,
        vec![series("zero x", &[(1.0, 1.0), (0.0, 2.0)])],
    );
    expect_err(&p, "\"zero x\"");
    let p = plot(
        Scale::Linear,
        Scale::Log10,
        vec![series("negative y", &[(1.0, 1.0), (2.0, -3.0)])],
    );
    expect_err(&p, "\"negative y\"");

    // the same values on linear axes
    let p = plot(
        Scale::Linear,
        Scale::Linear,
        vec![series("zero x", &[(1.0, 1.0), (0.0, -3.0)])],
    );
    p.to_svg().unwrap();
}

//---- mapping onto the frame --------------------------------------------------

#[test]
fn equal_values_are_padded() {
    for (scale, x) in [
        (Scale::Linear, 0.0),
        (Scale::Linear, 3.0),
        (Scale::Linear, -3.0),
        (Scale::Log10, 10.0),
        (Scale::Log10, 2e-6),
    ] {
        let p = plot(
            scale,
            scale,
            vec![series("flat", &[(x, x), (x, x), (x, x)])],
        );
        let svg = p.to_svg().unwrap_or_else(|e| panic!("{x}: {e}"));

        // strictly inside the frame
        let fx = num(attr(&svg, "<rect class=\"frame\"", "x"));
        let fw = num(attr(&svg, "<rect class=\"frame\"", "width"));
        let (px, _) = first_point(&svg);
        assert!(
            px > fx && px < fx + fw,
            "{x}: {px} not inside {fx}..{}",
            fx + fw
        );
    }
}

#[test]
fn linear_0_to_10_midpoint_at_frame_centre() {
    // Ticks 0, 2, .., 10 make the axis exactly 0..10.
    let p = plot(
        Scale::Linear,
        Scale::Linear,
        vec![series("mid", &[(5.0, 5.0), (0.0, 0.0), (10.0, 10.0)])],
    );
    let svg = p.to_svg().unwrap();
    assert!(svg.contains(">0</text>") && svg.contains(">10</text>"));
    let (cx, cy) = frame_centre(&svg);
    let (x, y) = first_point(&svg);
    assert!((x - cx).abs() <= 0.01, "x {x} vs centre {cx}");
    assert!((y - cy).abs() <= 0.01, "y {y} vs centre {cy}");
}

#[test]
fn log_1_to_100_midpoint_at_frame_centre() {
    let p = plot(
        Scale::Log10,
        Scale::Log10,
        vec![series("mid", &[(10.0, 10.0), (1.0, 1.0), (100.0, 100.0)])],
    );
    let svg = p.to_svg().unwrap();
    assert!(svg.contains(">1e0</text>") && svg.contains(">1e2</text>"));
    let (cx, cy) = frame_centre(&svg);
    let (x, y) = first_point(&svg);
    assert!((x - cx).abs() <= 0.01, "x {x} vs centre {cx}");
    assert!((y - cy).abs() <= 0.01, "y {y} vs centre {cy}");
}

#[test]
fn at_least_8_colours_before_repeating() {
    let many: Vec<Series> = (0..10)
        .map(|i| series(&format!("s{i}"), &[(0.0, i as f64), (1.0, i as f64 + 1.0)]))
        .collect();
    let svg = plot(Scale::Linear, Scale::Linear, many).to_svg().unwrap();
    let mut colours: Vec<&str> = svg
        .match_indices("<polyline")
        .map(|(at, _)| attr(&svg[at..], "<polyline", "stroke"))
        .collect();
    assert_eq!(colours.len(), 10);
    colours.sort();
    colours.dedup();
    assert!(colours.len() >= 8, "{colours:?}");
}
