use anyhow::{bail, Result};

pub const FIRST_LOAD_FF: f64 = 0.25;
pub const MAX_AXIS_POINTS: usize = 13;
/// A centre misses when interpolation is off by more than both limits.
pub const REFINE_PCT: f64 = 1.5;
pub const REFINE_PS: f64 = 0.5;

/// Input transition axis (ps): 5 to 320 by factors of 2.
pub fn slew_axis() -> Vec<f64> {
    (0..7).map(|k| 5.0 * (1u32 << k) as f64).collect()
}

/// Load axis (fF): by factors of 2 from 0.25 up to the cell's largest load, which ends it.
pub fn load_axis(load_max_ff: f64) -> Result<Vec<f64>> {
    if !(load_max_ff > FIRST_LOAD_FF) {
        bail!("largest load {load_max_ff} fF is not above {FIRST_LOAD_FF} fF");
    }
    let mut v = vec![FIRST_LOAD_FF];
    while *v.last().expect("non-empty") * 2.0 <= load_max_ff * (1.0 + 1e-12) {
        let n = v.last().expect("non-empty") * 2.0;
        v.push(n);
    }
    if (v.last().expect("non-empty") - load_max_ff).abs() > 1e-9 {
        v.push(load_max_ff);
    }
    if v.len() < 2 {
        bail!("largest load {load_max_ff} fF is not above {FIRST_LOAD_FF} fF by more than 1e-9 fF");
    }
    Ok(v)
}

/// OpenSTA's axis search: the interval [i, i+1] that holds x. Below the axis it is the first
/// and above it the last, so values outside extrapolate linearly.
pub fn interval(axis: &[f64], x: f64) -> Result<usize> {
    if axis.len() < 2 {
        bail!("an axis needs two points to interpolate");
    }
    for w in axis.windows(2) {
        if !(w[1] > w[0]) {
            bail!("axis is not increasing: {axis:?}");
        }
    }
    if !x.is_finite() {
        bail!("{x} is not a point on an axis");
    }
    let n = axis.len();
    if x <= axis[0] {
        return Ok(0);
    }
    if x >= axis[n - 1] {
        return Ok(n - 2);
    }
    let mut i = 0;
    while axis[i + 1] <= x {
        i += 1;
    }
    Ok(i)
}

/// Bilinear lookup of values[i][j] at (x on axis 1, y on axis 2).
pub fn bilinear(ax1: &[f64], ax2: &[f64], values: &[Vec<f64>], x: f64, y: f64) -> Result<f64> {
    if values.len() != ax1.len() || values.iter().any(|r| r.len() != ax2.len()) {
        bail!("table shape does not match its axes");
    }
    let i = interval(ax1, x)?;
    let j = interval(ax2, y)?;
    let dx = (x - ax1[i]) / (ax1[i + 1] - ax1[i]);
    let dy = (y - ax2[j]) / (ax2[j + 1] - ax2[j]);
    let v00 = values[i][j];
    let v10 = values[i + 1][j];
    let v01 = values[i][j + 1];
    let v11 = values[i + 1][j + 1];
    Ok((1.0 - dx) * (1.0 - dy) * v00 + dx * (1.0 - dy) * v10 + (1.0 - dx) * dy * v01 + dx * dy * v11)
}

/// Whether an interpolated value misses the simulated one by more than both refinement limits.
pub fn misses(interp: f64, sim: f64) -> bool {
    let err = (interp - sim).abs();
    err > REFINE_PS && err > REFINE_PCT / 100.0 * sim.abs()
}

/// The centres of the grid's cells: (i, j, x, y) with x, y the midpoints.
pub fn centres(ax1: &[f64], ax2: &[f64]) -> Vec<(usize, usize, f64, f64)> {
    let mut v = Vec::new();
    for i in 0..ax1.len().saturating_sub(1) {
        for j in 0..ax2.len().saturating_sub(1) {
            v.push((i, j, 0.5 * (ax1[i] + ax1[i + 1]), 0.5 * (ax2[j] + ax2[j + 1])));
        }
    }
    v
}

/// Insert a value into a sorted axis, unless it is there already.
pub fn insert_sorted(axis: &mut Vec<f64>, x: f64) {
    if axis.iter().any(|a| (a - x).abs() <= 1e-12 * x.abs().max(1.0)) {
        return;
    }
    let pos = axis.iter().position(|a| *a > x).unwrap_or(axis.len());
    axis.insert(pos, x);
}

#[cfg(test)]
mod tests {
    use super::*;

    const SLEWS: [f64; 4] = [5.0, 10.0, 20.0, 40.0];
    const LOADS: [f64; 3] = [0.25, 0.5, 1.0];

    // no bilinear function fits it: the step along the load axis is 1, 2, 5, 9 down the slews
    fn table() -> Vec<Vec<f64>> {
        vec![vec![1.0, 2.0, 4.0], vec![3.0, 5.0, 9.0], vec![6.0, 11.0, 20.0], vec![10.0, 19.0, 37.0]]
    }

    fn lookup(x: f64, y: f64) -> f64 {
        bilinear(&SLEWS, &LOADS, &table(), x, y).unwrap()
    }

    #[test]
    fn bilinear_off_grid_both_axes_and_last_interval() {
        let v = table();
        let corners = [v[0][0], v[0][2], v[3][0], v[3][2]];
        for a in 0..4 {
            for b in a + 1..4 {
                assert_ne!(corners[a], corners[b]);
            }
        }

        // first cell, dx = dy = 0.5: the mean of 1, 3, 2 and 5
        assert!((lookup(7.5, 0.375) - 2.75).abs() < 1e-12);

        // inner cell, dx = dy = 0.5: the mean of 5, 11, 9 and 20
        assert!((lookup(15.0, 0.75) - 11.25).abs() < 1e-12);

        // last cell of both axes, dx = 0.75, dy = 0.6:
        // 0.25 * 0.4 * 11 + 0.75 * 0.4 * 19 + 0.25 * 0.6 * 20 + 0.75 * 0.6 * 37 = 26.45;
        // the inner slew interval would give 29.9 and the first load interval 26.6
        assert!((lookup(35.0, 0.8) - 26.45).abs() < 1e-12);

        // past the end, from the last cell, dx = 1.5, dy = 2:
        // 0.5 * 11 - 1.5 * 19 - 1.0 * 20 + 3.0 * 37 = 68
        assert!((lookup(50.0, 1.5) - 68.0).abs() < 1e-12);

        // before the start, from the first cell, dx = dy = -0.5:
        // 2.25 * 1 - 0.75 * 3 - 0.75 * 2 + 0.25 * 5 = -0.25
        assert!((lookup(2.5, 0.125) + 0.25).abs() < 1e-12);

        // on grid points
        assert_eq!(lookup(10.0, 0.5), 5.0);
        assert_eq!(lookup(40.0, 1.0), 37.0);
        assert_eq!(lookup(5.0, 0.25), 1.0);
    }

    #[test]
    fn interval_first_inner_last_and_outside() {
        assert_eq!(interval(&SLEWS, 7.0).unwrap(), 0);
        assert_eq!(interval(&SLEWS, 5.0).unwrap(), 0);
        assert_eq!(interval(&SLEWS, 10.0).unwrap(), 1);
        assert_eq!(interval(&SLEWS, 15.0).unwrap(), 1);
        assert_eq!(interval(&SLEWS, 20.0).unwrap(), 2);
        assert_eq!(interval(&SLEWS, 39.9).unwrap(), 2);
        assert_eq!(interval(&SLEWS, 40.0).unwrap(), 2);

        // outside, the end intervals
        assert_eq!(interval(&SLEWS, 40.1).unwrap(), 2);
        assert_eq!(interval(&SLEWS, 1e9).unwrap(), 2);
        assert_eq!(interval(&SLEWS, 4.9).unwrap(), 0);
        assert_eq!(interval(&SLEWS, -1.0).unwrap(), 0);

        // two points: one interval
        assert_eq!(interval(&[1.0, 2.0], 3.0).unwrap(), 0);
    }

    #[test]
    fn interval_refuses_garbled_axes() {
        assert!(interval(&[], 1.0).is_err());
        assert!(interval(&[1.0], 1.0).is_err());
        assert!(interval(&[1.0, 1.0], 1.0).is_err());
        assert!(interval(&[1.0, 3.0, 2.0], 1.5).is_err());
        assert!(interval(&[1.0, f64::NAN], 1.5).is_err());
        assert!(interval(&[1.0, 2.0], f64::NAN).is_err());
        assert!(interval(&[1.0, 2.0], f64::INFINITY).is_err());
    }

    #[test]
    fn bilinear_hand_value() {
        // (1-dx)(1-dy)v00 + dx(1-dy)v10 + (1-dx)dy v01 + dx dy v11 with dx = 0.25, dy = 0.5
        let v = vec![vec![1.0, 2.0], vec![3.0, 5.0]];
        let got = bilinear(&[0.0, 4.0], &[0.0, 2.0], &v, 1.0, 1.0).unwrap();
        let want = 0.75 * 0.5 * 1.0 + 0.25 * 0.5 * 3.0 + 0.75 * 0.5 * 2.0 + 0.25 * 0.5 * 5.0;
        assert!((got - want).abs() < 1e-12);
    }

    #[test]
    fn garbled_tables_fail() {
        assert!(bilinear(&[1.0], &[1.0, 2.0], &[vec![1.0, 2.0]], 1.0, 1.0).is_err());
        assert!(bilinear(&[1.0, 1.0], &[1.0, 2.0], &[vec![1.0, 2.0], vec![1.0, 2.0]], 1.0, 1.0).is_err());
        assert!(bilinear(&[1.0, 2.0], &[1.0, 2.0], &[vec![1.0, 2.0]], 1.0, 1.0).is_err());
        assert!(bilinear(&[1.0, 2.0], &[1.0, 2.0], &[vec![1.0, 2.0], vec![1.0]], 1.0, 1.0).is_err());
    }

    #[test]
    fn refinement_limits() {
        // 100 ps: 1.5 % is 1.5 ps; just past and just inside
        assert!(misses(101.51, 100.0));
        assert!(!misses(101.49, 100.0));

        // 10 ps: 0.5 ps is the larger limit
        assert!(misses(10.51, 10.0));
        assert!(!misses(10.49, 10.0));

        // both signs
        assert!(misses(98.49, 100.0));
    }

    #[test]
    fn axes() {
        assert_eq!(slew_axis(), vec![5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]);
        assert_eq!(load_axis(32.0).unwrap(), vec![0.25, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0]);
        assert_eq!(load_axis(23.04).unwrap().last(), Some(&23.04));

        // at the first load, and just above it
        assert!(load_axis(0.25).is_err());
        assert!(load_axis(0.2).is_err());
        assert!(load_axis(f64::NAN).is_err());
        assert_eq!(load_axis(0.2500001).unwrap(), vec![0.25, 0.2500001]);

        let mut a = vec![1.0, 4.0];
        insert_sorted(&mut a, 2.0);
        insert_sorted(&mut a, 2.0);
        assert_eq!(a, vec![1.0, 2.0, 4.0]);
    }

    #[test]
    fn load_axis_a_hair_above_the_first_load() {
        let axis = load_axis(0.25 + 1e-10);
        assert!(axis.as_ref().map_or(true, |a| a.len() >= 2), "{axis:?}");
    }
}
