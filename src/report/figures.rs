use anyhow::{anyhow, bail, Context, Result};
use plotters::prelude::*;
use plotters::style::text_anchor::{HPos, Pos, VPos};

/// The bin edges of every histogram of the report, in percent.
pub const EDGES_PCT: [f64; 21] = [
    -40.0, -35.0, -30.0, -25.0, -20.0, -15.0, -10.0, -5.0, 0.0, 5.0, 10.0, 15.0, 20.0, 25.0, 30.0,
    35.0, 40.0, 45.0, 50.0, 55.0, 60.0,
];

const PANEL_WIDTH: u32 = 300;
const PANEL_HEIGHT: u32 = 220;
const TITLE_HEIGHT: u32 = 30;
const FONT: &str = "sans-serif";
const BIN_STEPS: usize = 10;

/// One histogram of a figure: its title and the values it counts.
#[derive(Debug, Clone, PartialEq)]
pub struct Panel {
    pub title: String,
    pub values: Vec<f64>,
}

fn check_edges(edges: &[f64]) -> Result<()> {
    if edges.len() < 2 {
        bail!("{} bin edges, at least 2 needed", edges.len());
    }
    if let Some(i) = edges.iter().position(|e| !e.is_finite()) {
        bail!("bin edge {i} is {}", edges[i]);
    }
    if let Some(i) = edges.windows(2).position(|w| w[0] >= w[1]) {
        bail!("bin edge {} ({}) does not exceed edge {i} ({})", i + 1, edges[i + 1], edges[i]);
    }
    Ok(())
}

/// Counts in edges.len() + 1 bins, closed below: the underflow bin below edges[0],
/// the inner bins, and the overflow bin from the last edge up.
pub fn bin_counts(values: &[f64], edges: &[f64]) -> Result<Vec<usize>> {
    check_edges(edges)?;
    let mut counts = vec![0; edges.len() + 1];
    for (i, &x) in values.iter().enumerate() {
        if !x.is_finite() {
            bail!("value {i} is {x}");
        }
        // the number of edges at or below x is the bin index
        counts[edges.partition_point(|&e| e <= x)] += 1;
    }
    Ok(counts)
}

/// One label per bin of bin_counts, from "< first" to ">= last".
pub fn bin_labels(edges: &[f64]) -> Vec<String> {
    let (Some(first), Some(last)) = (edges.first(), edges.last()) else {
        return Vec::new();
    };
    let mut labels = vec![format!("< {first}")];
    labels.extend(edges.windows(2).map(|w| format!("{} to {}", w[0], w[1])));
    labels.push(format!(">= {last}"));
    labels
}

/// The panels as one SVG, in a grid of `columns` columns filled row by row, all on one
/// count scale.
pub fn histogram_svg(
    title: &str,
    x_label: &str,
    edges: &[f64],
    columns: usize,
    panels: &[Panel],
) -> Result<String> {
    if panels.is_empty() {
        bail!("figure '{title}': no panels");
    }
    if columns == 0 {
        bail!("figure '{title}': 0 columns");
    }

    let mut counts = Vec::with_capacity(panels.len());
    for (i, panel) in panels.iter().enumerate() {
        let c = bin_counts(&panel.values, edges)
            .with_context(|| format!("figure '{title}', panel {i} '{}'", panel.title))?;
        counts.push(c);
    }
    let y_max = counts.iter().flatten().copied().max().unwrap_or(0).max(1);

    // x ticks at overflow centres and inner edges
    let bins = edges.len() + 1;
    let labels = bin_labels(edges);
    let stride = (1..).find(|s| (edges.len() - 1) / s <= 5).unwrap_or(1);
    let mut ticks = vec![BIN_STEPS / 2];
    ticks.extend((stride..edges.len() - 1).step_by(stride).map(|j| (j + 1) * BIN_STEPS));
    ticks.push(bins * BIN_STEPS - BIN_STEPS / 2);
    let tick_label = |x: &usize| {
        if *x < BIN_STEPS {
            labels[0].clone()
        } else if *x > edges.len() * BIN_STEPS {
            labels[bins - 1].clone()
        } else {
            format!("{}", edges[x / BIN_STEPS - 1])
        }
    };

    let rows = panels.len().div_ceil(columns);
    let width = PANEL_WIDTH * columns as u32;
    let height = TITLE_HEIGHT + PANEL_HEIGHT * rows as u32;
    let mut svg = String::new();
    {
        let root = SVGBackend::with_string(&mut svg, (width, height)).into_drawing_area();
        root.fill(&WHITE).map_err(|e| anyhow!("figure '{title}': {e}"))?;
        let (band, body) = root.split_vertically(TITLE_HEIGHT);
        band.draw_text(
            title,
            &TextStyle::from((FONT, 20).into_font()).pos(Pos::new(HPos::Center, VPos::Center)),
            (width as i32 / 2, TITLE_HEIGHT as i32 / 2),
        )
        .map_err(|e| anyhow!("figure '{title}': {e}"))?;

        let areas = body.split_evenly((rows, columns));
        for ((i, panel), area) in panels.iter().enumerate().zip(&areas) {
            draw_panel(area, panel, &counts[i], y_max, x_label, &ticks, &tick_label)
                .map_err(|e| anyhow!("figure '{title}', panel {i} '{}': {e}", panel.title))?;
        }
        root.present().map_err(|e| anyhow!("figure '{title}': {e}"))?;
    }
    Ok(svg)
}

fn draw_panel<DB: DrawingBackend>(
    area: &DrawingArea<DB, plotters::coord::Shift>,
    panel: &Panel,
    counts: &[usize],
    y_max: usize,
    x_label: &str,
    ticks: &[usize],
    tick_label: &dyn Fn(&usize) -> String,
) -> Result<(), DrawingAreaErrorKind<DB::ErrorType>> {
    let mut chart = ChartBuilder::on(area)
        .caption(&panel.title, (FONT, 16))
        .margin(8)
        .x_label_area_size(44)
        .y_label_area_size(40)
        .build_cartesian_2d(
            (0..counts.len() * BIN_STEPS).with_key_points(ticks.to_vec()),
            0..y_max,
        )?;

    chart
        .configure_mesh()
        .disable_x_mesh()
        // hide light lines by colour, since max_light_lines(0) hung the test run
        .light_line_style(TRANSPARENT)
        .x_desc(x_label)
        .y_desc("count")
        .x_label_formatter(tick_label)
        .y_labels(6)
        .y_label_formatter(&|y: &usize| format!("{y}"))
        .label_style((FONT, 12))
        .axis_desc_style((FONT, 13))
        .draw()?;

    // bars one step in from both bin edges
    chart.draw_series(counts.iter().enumerate().map(|(k, &c)| {
        let x = k * BIN_STEPS;
        Rectangle::new([(x + 1, 0), (x + BIN_STEPS - 1, c)], BLUE.mix(0.6).filled())
    }))?;
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn bin_of(x: f64) -> usize {
        let counts = bin_counts(&[x], &EDGES_PCT).unwrap();
        counts.iter().position(|&c| c == 1).unwrap()
    }

    #[test]
    fn a_value_on_an_inner_edge_goes_to_the_bin_that_starts_there() {
        // bin 0 is "< -40", bin 1 "-40 to -35", bin 2 "-35 to -30"
        assert_eq!(bin_of(-35.0), 2);
        assert_eq!(bin_labels(&EDGES_PCT)[2], "-35 to -30");
        assert_eq!(bin_of(0.0), 9);
        assert_eq!(bin_labels(&EDGES_PCT)[9], "0 to 5");
    }

    #[test]
    fn values_at_both_ends_go_to_the_inner_or_overflow_bins_by_the_closed_lower_edge() {
        assert_eq!(bin_of(-40.0), 1);
        assert_eq!(bin_of(-40.000001), 0);
        assert_eq!(bin_of(59.999999), 20);
        assert_eq!(bin_of(60.0), 21);
        assert_eq!(bin_of(60.000001), 21);
        assert_eq!(bin_of(-1e300), 0);
        assert_eq!(bin_of(1e300), 21);
    }

    #[test]
    fn counts_sum_to_the_values_and_do_not_depend_on_their_order() {
        let values = [-50.0, -40.0, -12.5, -12.5, 0.0, 3.2, 59.9, 60.0, 75.0, 7.7];
        let reversed: Vec<f64> = values.iter().rev().copied().collect();
        let counts = bin_counts(&values, &EDGES_PCT).unwrap();
        assert_eq!(counts.len(), EDGES_PCT.len() + 1);
        assert_eq!(counts.iter().sum::<usize>(), values.len());
        assert_eq!(counts, bin_counts(&reversed, &EDGES_PCT).unwrap());
        assert_eq!(bin_counts(&[], &EDGES_PCT).unwrap(), vec![0; 22]);
    }

    #[test]
    fn non_finite_values_and_bad_edges_fail() {
        let e = bin_counts(&[1.0, f64::NAN], &EDGES_PCT).unwrap_err().to_string();
        assert!(e.contains("value 1") && e.contains("NaN"), "{e}");
        let e = bin_counts(&[1.0, 2.0, f64::INFINITY], &EDGES_PCT).unwrap_err().to_string();
        assert!(e.contains("value 2") && e.contains("inf"), "{e}");
        assert!(bin_counts(&[1.0], &[0.0, 5.0, 5.0]).is_err());
        assert!(bin_counts(&[1.0], &[0.0, 5.0, 2.0]).is_err());
        assert!(bin_counts(&[1.0], &[0.0]).is_err());
        assert!(bin_counts(&[1.0], &[0.0, f64::NAN]).is_err());
    }

    #[test]
    fn bin_labels_hold_one_label_a_bin_with_the_overflow_bins_at_both_ends() {
        let labels = bin_labels(&EDGES_PCT);
        assert_eq!(labels.len(), EDGES_PCT.len() + 1);
        assert_eq!(labels[0], "< -40");
        assert_eq!(labels[1], "-40 to -35");
        assert_eq!(labels[20], "55 to 60");
        assert_eq!(labels[21], ">= 60");
    }

    #[test]
    fn histogram_svg_is_deterministic_holds_its_titles_and_fails_on_no_panels() {
        let panels = vec![
            Panel { title: "INVx1 pin A".into(), values: vec![-45.0, -3.0, 0.0, 2.5, 61.0] },
            Panel { title: "NAND2x1 pin B".into(), values: vec![10.0, 10.0, 12.0] },
            Panel { title: "AO21x1 pin A1".into(), values: vec![] },
        ];
        let svg = histogram_svg("Error of the fit", "error (%)", &EDGES_PCT, 2, &panels).unwrap();
        let again = histogram_svg("Error of the fit", "error (%)", &EDGES_PCT, 2, &panels).unwrap();
        assert_eq!(svg, again);
        assert!(svg.starts_with("<svg"));
        for title in ["Error of the fit", "INVx1 pin A", "NAND2x1 pin B", "AO21x1 pin A1"] {
            assert!(svg.contains(title), "{title} missing");
        }
        // the svg backend escapes the overflow labels
        assert!(svg.contains("&lt; -40") && svg.contains("&gt;= 60"));
        assert!(svg.contains("<text"));
        assert!(histogram_svg("Error of the fit", "error (%)", &EDGES_PCT, 2, &[]).is_err());
        assert!(histogram_svg("Error of the fit", "error (%)", &EDGES_PCT, 0, &panels).is_err());
        let bad = vec![Panel { title: "BUFx2 pin A".into(), values: vec![f64::NAN] }];
        let e = histogram_svg("Error of the fit", "error (%)", &EDGES_PCT, 1, &bad).unwrap_err();
        assert!(format!("{e:#}").contains("BUFx2 pin A"), "{e:#}");
    }
}
