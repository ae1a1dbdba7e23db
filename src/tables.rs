//! NLDM grids, refinement and bilinear lookup as OpenSTA does it (architecture, section 5.10).

use anyhow::{bail, Result};

pub const FIRST_LOAD_FF: f64 = 0.25;
pub const MAX_AXIS_POINTS: usize = 13;
/// A centre misses when bilinear interpolation is off by more than both of these.
pub const REFINE_PCT: f64 = 1.5;
pub const REFINE_PS: f64 = 0.5;

/// Input transition axis: 5 to 320 ps by factors of 2.
pub fn slew_axis() -> Vec<f64> {
    (0..7).map(|k| 5.0 * (1u32 << k) as f64).collect()
}

/// Load axis: by factors of 2 from 0.25 fF up to the cell's largest load (DR-9).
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
    Ok(v)
}

/// OpenSTA's axis search: the interval [i, i+1] that holds x; below the axis the first,
/// above it the last (so values outside extrapolate linearly).
pub fn interval(axis: &[f64], x: f64) -> Result<usize> {
    if axis.len() < 2 {
        bail!("an axis needs two points to interpolate");
    }
    for w in axis.windows(2) {
        if !(w[1] > w[0]) {
            bail!("axis is not increasing: {axis:?}");
        }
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

/// Does an interpolated value miss the simulated one by more than both refinement limits?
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

/// Insert a value into a sorted axis (no duplicate).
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

    // A table whose four corners all differ, and a plane with a twist, so bilinear is exact.
    fn f(x: f64, y: f64) -> f64 {
        3.0 + 2.0 * x + 0.5 * y + 0.25 * x * y
    }

    #[test]
    fn bilinear_off_grid_both_axes_and_last_interval() {
        let ax1 = vec![5.0, 10.0, 20.0, 40.0];
        let ax2 = vec![0.25, 0.5, 1.0];
        let vals: Vec<Vec<f64>> = ax1.iter().map(|x| ax2.iter().map(|y| f(*x, *y)).collect()).collect();
        // corners all differ
        let c = [vals[0][0], vals[0][2], vals[3][0], vals[3][2]];
        for a in 0..4 {
            for b in a + 1..4 {
                assert!(c[a] != c[b]);
            }
        }
        // off grid in both axes, inside
        assert!((bilinear(&ax1, &ax2, &vals, 7.0, 0.3).unwrap() - f(7.0, 0.3)).abs() < 1e-12);
        // in the last interval of both axes
        assert!((bilinear(&ax1, &ax2, &vals, 33.0, 0.8).unwrap() - f(33.0, 0.8)).abs() < 1e-12);
        // past the end: OpenSTA extrapolates from the last interval
        assert!((bilinear(&ax1, &ax2, &vals, 50.0, 1.5).unwrap() - f(50.0, 1.5)).abs() < 1e-9);
        // on a grid point
        assert_eq!(bilinear(&ax1, &ax2, &vals, 10.0, 0.5).unwrap(), vals[1][1]);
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
        assert!(load_axis(0.25).is_err());
        let mut a = vec![1.0, 4.0];
        insert_sorted(&mut a, 2.0);
        insert_sorted(&mut a, 2.0);
        assert_eq!(a, vec![1.0, 2.0, 4.0]);
    }
}
