use anyhow::{bail, Result};

/// The specification's tolerances: a capacitance within max(5 %, 0.05 fF), a delay within
/// max(5 %, 2 ps).
pub const CAP_PCT: f64 = 5.0;
pub const CAP_FF: f64 = 0.05;
pub const DELAY_PCT: f64 = 5.0;
pub const DELAY_PS: f64 = 2.0;

/// abs(a - b) over max(pct % of the reference, floor).
pub fn ratio(a: f64, b: f64, reference: f64, pct: f64, floor: f64) -> f64 {
    (a - b).abs() / (pct / 100.0 * reference.abs()).max(floor)
}

/// The capacitance band about x fF: max(5 % of x, 0.05 fF).
pub fn cap_band(x: f64) -> f64 {
    (CAP_PCT / 100.0 * x).max(CAP_FF)
}

/// Signed error of a value against a reference, in % of the reference.
pub fn error_pct(value: f64, reference: f64) -> Result<f64> {
    if !(reference > 0.0 && value.is_finite()) {
        bail!("cannot compare {value} against a reference of {reference}");
    }
    Ok(100.0 * (value - reference) / reference)
}

/// Median of a list (mean of the two middle values for an even count); errors when empty.
pub fn median(v: &[f64]) -> Result<f64> {
    if v.is_empty() {
        bail!("median of an empty list");
    }
    if v.iter().any(|x| !x.is_finite()) {
        bail!("median: a value is not finite");
    }
    let mut s = v.to_vec();
    s.sort_by(|a, b| a.partial_cmp(b).expect("finite"));
    let n = s.len();
    Ok(if n % 2 == 1 { s[n / 2] } else { 0.5 * (s[n / 2 - 1] + s[n / 2]) })
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn kit_error_by_hand() {
        // INVx1_R A as probed: 0.463 fF written against 0.620 fF shipped is -25.3 %
        assert!((error_pct(0.463, 0.620).unwrap() + 25.3226).abs() < 1e-3);
        // the sense: a written value above the shipped one is positive
        assert!(error_pct(0.7, 0.5).unwrap() > 0.0);
        assert!(error_pct(0.5, 0.0).is_err());
        assert!(error_pct(f64::NAN, 0.5).is_err());
    }

    #[test]
    fn median_in_any_order() {
        assert_eq!(median(&[3.0, 1.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[1.0, 3.0, 2.0]).unwrap(), 2.0);
        assert_eq!(median(&[4.0, 1.0, 2.0, 3.0]).unwrap(), 2.5);
        assert_eq!(median(&[1.0, 4.0, 3.0, 2.0]).unwrap(), 2.5);
        assert!(median(&[]).is_err());
        assert!(median(&[1.0, f64::NAN]).is_err());
    }

    #[test]
    fn limits_just_past() {
        // 1 fF: 5 % is 0.05 fF, the floor is 0.05 fF: 0.0501 fF off is just past
        assert!(ratio(1.0501, 1.0, 1.0, CAP_PCT, CAP_FF) > 1.0);
        assert!(ratio(1.0499, 1.0, 1.0, CAP_PCT, CAP_FF) < 1.0);
        // 0.3 fF: the floor 0.05 fF governs
        assert!(ratio(0.3501, 0.3, 0.3, CAP_PCT, CAP_FF) > 1.0);
        assert!(ratio(0.3499, 0.3, 0.3, CAP_PCT, CAP_FF) < 1.0);
        // 20 ps: 2 ps governs; 100 ps: 5 ps governs
        assert!(ratio(22.01, 20.0, 20.0, DELAY_PCT, DELAY_PS) > 1.0);
        assert!(ratio(104.99, 100.0, 100.0, DELAY_PCT, DELAY_PS) < 1.0);
        assert!(ratio(105.01, 100.0, 100.0, DELAY_PCT, DELAY_PS) > 1.0);
    }

    #[test]
    fn cap_band_meets_its_floor_at_one_femtofarad() {
        assert_eq!(cap_band(0.3), 0.05);
        assert!((cap_band(1.0) - 0.05).abs() < 1e-15);
        assert!((cap_band(2.0) - 0.1).abs() < 1e-15);
        assert_eq!(cap_band(0.999), 0.05);
        assert!(cap_band(1.001) > 0.05);
    }
}
