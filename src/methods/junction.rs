use super::findings::Finding;
use anyhow::{bail, Result};

/// Closed form against numeric integration, relative.
pub const KEQ_LIMIT: f64 = 0.001;
/// Simpson intervals of the check.
pub const KEQ_INTERVALS: usize = 4000;

fn check_junction(cj0: f64, phi0: f64, m: f64, v1: f64, v2: f64) -> Result<()> {
    if !cj0.is_finite() {
        bail!("C_j0 {cj0}");
    }
    if !(phi0 > 0.0 && phi0.is_finite()) {
        bail!("phi0 {phi0} V: the built-in potential must be above zero");
    }
    if !(m >= 0.0 && m.is_finite()) {
        bail!("grading coefficient m = {m}");
    }
    if !(v1.is_finite() && v2.is_finite()) {
        bail!("swing {v1} V to {v2} V");
    }
    if v1 == v2 {
        bail!("swing from {v1} V to itself: K_eq needs V1 != V2");
    }
    if v1 >= phi0 || v2 >= phi0 {
        bail!("swing {v1} V to {v2} V reaches phi0 {phi0} V, where C_j0 / (1 - V/phi0)^m has no value");
    }
    Ok(())
}

/// K_eq of C_j0 / (1 - V/phi0)^m over V1..V2: (1/(V2 - V1)) times the integral of C dV. With
/// e = 1 - m, a = 1 - V1/phi0 and b = 1 - V2/phi0 the integral is phi0 C_j0 (a^e - b^e) / e, and
/// phi0 C_j0 ln(a/b) at m = 1. It is written through expm1 so that m near 1 loses no digits.
pub fn k_eq_closed(cj0: f64, phi0: f64, m: f64, v1: f64, v2: f64) -> Result<f64> {
    check_junction(cj0, phi0, m, v1, v2)?;
    let (ln_a, ln_b) = ((1.0 - v1 / phi0).ln(), (1.0 - v2 / phi0).ln());
    let e = 1.0 - m;
    let g = if e == 0.0 { ln_a - ln_b } else { (e * ln_b).exp() * (e * (ln_a - ln_b)).exp_m1() / e };
    Ok(cj0 * phi0 * g / (v2 - v1))
}

/// The same by composite Simpson over `intervals` (even).
pub fn k_eq_numeric(cj0: f64, phi0: f64, m: f64, v1: f64, v2: f64, intervals: usize) -> Result<f64> {
    check_junction(cj0, phi0, m, v1, v2)?;
    if intervals < 2 || intervals % 2 != 0 {
        bail!("Simpson needs an even count of intervals, not {intervals}");
    }
    let c = |v: f64| cj0 / (1.0 - v / phi0).powf(m);
    let h = (v2 - v1) / intervals as f64;
    let mut sum = c(v1) + c(v2);
    for k in 1..intervals {
        let weight = if k % 2 == 1 { 4.0 } else { 2.0 };
        sum += weight * c(v1 + h * k as f64);
    }
    Ok(sum * h / 3.0 / (v2 - v1))
}

/// The lecture notes' junction, read as explained in `lecture_example`.
pub struct LectureJunction {
    pub phi0_v: f64,
    /// F/cm^2.
    pub cj0: f64,
    pub k_eq: f64,
    /// F.
    pub c_jf: f64,
}

const THERMAL_V: f64 = 0.026;
const N_A: f64 = 1.6e18;
const N_D: f64 = 2.2e18;
/// Silicon at 300 K. The notes print 1.45e16, which does not give their own phi0.
const N_I: f64 = 1.45e10;
const N_I_PRINTED: f64 = 1.45e16;
const EPSILON_0: f64 = 8.854e-14;
const EPSILON_SI: f64 = 11.7 * EPSILON_0;
const Q: f64 = 1.602e-19;
const AREA_CM2: f64 = 100e-8;
const V1: f64 = 0.0;
const V2: f64 = -1.0;
const M_ABRUPT: f64 = 0.5;

pub fn lecture_junction() -> Result<LectureJunction> {
    let phi0_v = THERMAL_V * (N_A * N_D / (N_I * N_I)).ln();
    let cj0 = (EPSILON_SI * Q / 2.0 * N_A * N_D / (N_A + N_D) / phi0_v).sqrt();
    let k_eq = k_eq_closed(1.0, phi0_v, M_ABRUPT, V1, V2)?;
    Ok(LectureJunction { phi0_v, cj0, k_eq, c_jf: AREA_CM2 * cj0 * k_eq })
}

/// K_eq in closed form against Simpson at the notes' own junction and a few others.
pub fn keq_check() -> Finding {
    let mut cases = vec![(0.9, 0.8, 1.0 / 3.0, -0.7, 0.4), (1.2, 0.8, 1.0, -0.7, 0.4), (1.0, 0.9, 0.9, 0.5, -0.3)];
    match lecture_junction() {
        Ok(j) => cases.insert(0, (j.cj0, j.phi0_v, M_ABRUPT, V1, V2)),
        Err(e) => return Finding { check: "junction k_eq".into(), detail: format!("lecture junction: {e:#}"), pass: false },
    }

    let mut worst = 0.0f64;
    let mut parts = Vec::new();
    for (cj0, phi0, m, v1, v2) in cases {
        let closed = k_eq_closed(cj0, phi0, m, v1, v2);
        let numeric = k_eq_numeric(cj0, phi0, m, v1, v2, KEQ_INTERVALS);
        let (closed, numeric) = match (closed, numeric) {
            (Ok(a), Ok(b)) => (a, b),
            (Err(e), _) | (_, Err(e)) => {
                return Finding { check: "junction k_eq".into(), detail: format!("m = {m:.4}: {e:#}"), pass: false }
            }
        };
        let difference = ((closed - numeric) / numeric).abs();
        worst = worst.max(difference);
        parts.push(format!("m = {m:.4} from {v1} V to {v2} V with phi0 {phi0:.4} V differs by {:.2e} %", 100.0 * difference));
    }
    Finding {
        check: "junction k_eq".into(),
        detail: format!(
            "K_eq in closed form against Simpson with {KEQ_INTERVALS} intervals: {}. Worst {:.2e} % against a limit of {} %.",
            parts.join(", "),
            100.0 * worst,
            100.0 * KEQ_LIMIT
        ),
        pass: worst <= KEQ_LIMIT,
    }
}

/// The notes' worked example recomputed from its own formulas, each printed figure beside the
/// recomputed one.
pub fn lecture_example() -> Result<Vec<String>> {
    let j = lecture_junction()?;
    let phi0_printed_ni = THERMAL_V * (N_A * N_D / (N_I_PRINTED * N_I_PRINTED)).ln();
    let cj0_printed_line = (1.7 * EPSILON_0 * N_A * N_D / ((N_I_PRINTED + N_D) * 0.97)).sqrt();
    let x_jf_printed_formula =
        j.phi0_v.sqrt() / (j.phi0_v - V1).sqrt() * ((j.phi0_v - V2).sqrt() - (j.phi0_v - V1).sqrt());
    Ok(vec![
        format!(
            "phi0 printed 0.97 V, recomputed {:.4} V as 26 mV ln(N_A N_D / n_i^2) with N_A = 1.6e18 cm^-3, \
             N_D = 2.2e18 cm^-3 and n_i = 1.45e10 cm^-3. The notes print n_i as 1.45e16 cm^-3, which gives {:.4} V, \
             and N_A^2 for n_i^2 in the formula.",
            j.phi0_v, phi0_printed_ni
        ),
        format!(
            "C_j0 printed 2.3e-2 F/cm^2, recomputed {:.4e} F/cm^2 as sqrt(eps_si q / 2 N_A N_D / (N_A + N_D) / phi0), \
             reading C_g0 as eps_si = 11.7 x 8.854e-14 F/cm and taking q = 1.602e-19 C, which the numeric line omits. \
             The numeric line as printed, with 1.7 for 11.7 and n_i in place of N_A in the sum, gives {:.1}.",
            j.cj0, cj0_printed_line
        ),
        format!(
            "K_eq (x_jf) from V1 = 0 V to V2 = -1 V with m = 1/2 printed 0.97, recomputed {:.4} as \
             -2 sqrt(phi0) (sqrt(phi0 - V2) - sqrt(phi0 - V1)) / (V2 - V1). The formula as printed, \
             sqrt(phi0) / sqrt(phi0 - V1) (sqrt(phi0 - V2) - sqrt(phi0 - V1)), gives {:.4}, and the C_jf line \
             carries 0.82. The notes' m = 2/3 is read as 1/2, the abrupt junction of their derivation.",
            j.k_eq, x_jf_printed_formula
        ),
        format!(
            "C_jf for A = 100 um^2 printed 230 F, recomputed {:.1} fF as A C_j0 K_eq with A = 1e-6 cm^2. \
             The notes write A as 100e-4 cm^2, and their 230 agrees with the recomputed value read in fF.",
            j.c_jf * 1e15
        ),
    ])
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64, rel: f64) -> bool {
        ((a - b) / b).abs() <= rel
    }

    #[test]
    fn closed_form_by_hand() {
        // m = 0 is C_j0 itself
        assert!(close(k_eq_closed(2.0, 0.8, 0.0, -0.5, 0.3).unwrap(), 2.0, 1e-14));
        // m = 1/2 from 0 to -1 at phi0 = 1: 2 (sqrt 2 - 1)
        assert!(close(k_eq_closed(1.0, 1.0, 0.5, 0.0, -1.0).unwrap(), 2.0 * (2f64.sqrt() - 1.0), 1e-14));
        // m = 1 from 0 to 0.5 at phi0 = 1: 2 ln 2
        assert!(close(k_eq_closed(1.0, 1.0, 1.0, 0.0, 0.5).unwrap(), 2.0 * 2f64.ln(), 1e-14));
        // m = 2 from 0 to 0.5 at phi0 = 1: 2 (1/0.5 - 1)
        assert!(close(k_eq_closed(1.0, 1.0, 2.0, 0.0, 0.5).unwrap(), 2.0, 1e-14));
    }

    #[test]
    fn swing_order_does_not_matter() {
        let a = k_eq_closed(1.0, 0.9, 0.4, -0.6, 0.3).unwrap();
        let b = k_eq_closed(1.0, 0.9, 0.4, 0.3, -0.6).unwrap();
        assert!(close(a, b, 1e-14));
    }

    #[test]
    fn near_one_meets_the_log() {
        let log = k_eq_closed(1.0, 0.9, 1.0, -0.5, 0.6).unwrap();
        for m in [1.0 - 1e-12, 1.0 + 1e-12] {
            assert!(close(k_eq_closed(1.0, 0.9, m, -0.5, 0.6).unwrap(), log, 1e-10));
        }
    }

    #[test]
    fn closed_form_meets_simpson() {
        for (m, v1, v2) in [(0.5, 0.0, -1.0), (1.0 / 3.0, -0.7, 0.4), (1.0, 0.5, -0.3), (0.9, -1.0, 0.6)] {
            let a = k_eq_closed(1.0, 0.97, m, v1, v2).unwrap();
            let b = k_eq_numeric(1.0, 0.97, m, v1, v2, 4000).unwrap();
            assert!(close(a, b, 1e-6), "m {m}: {a} against {b}");
        }
    }

    #[test]
    fn bad_junctions_fail() {
        assert!(k_eq_closed(1.0, 0.9, 0.5, 0.0, 0.9).is_err());
        assert!(k_eq_closed(1.0, 0.9, 0.5, 0.9, 0.0).is_err());
        assert!(k_eq_closed(1.0, 0.9, 0.5, 0.0, 0.95).is_err());
        assert!(k_eq_closed(1.0, 0.9, 0.5, 0.0, 0.8999).is_ok());
        assert!(k_eq_closed(1.0, 0.9, 0.5, 0.3, 0.3).is_err());
        assert!(k_eq_closed(1.0, 0.0, 0.5, -1.0, -0.5).is_err());
        assert!(k_eq_closed(1.0, 0.9, -0.1, 0.0, 0.5).is_err());
        assert!(k_eq_closed(f64::NAN, 0.9, 0.5, 0.0, 0.5).is_err());
        assert!(k_eq_closed(1.0, 0.9, 0.5, f64::NEG_INFINITY, 0.5).is_err());
        assert!(k_eq_numeric(1.0, 0.9, 0.5, 0.0, 0.9, 100).is_err());
        assert!(k_eq_numeric(1.0, 0.9, 0.5, 0.0, 0.5, 7).is_err());
        assert!(k_eq_numeric(1.0, 0.9, 0.5, 0.0, 0.5, 0).is_err());
    }

    #[test]
    fn the_check_passes_and_names_its_limit() {
        let f = keq_check();
        assert!(f.pass, "{}", f.detail);
        assert!(f.detail.contains("limit of 0.1 %"), "{}", f.detail);
    }

    #[test]
    fn lecture_figures() {
        let j = lecture_junction().unwrap();
        assert!(close(j.phi0_v, 0.97127, 1e-4));
        assert!(close(j.cj0, 2.8131e-7, 1e-4));
        assert!(close(j.k_eq, 0.82487, 1e-4));
        assert!(close(j.c_jf, 2.3204e-13, 1e-4));
        let lines = lecture_example().unwrap();
        assert_eq!(lines.len(), 4);
        assert!(lines[0].contains("printed 0.97 V, recomputed 0.9713 V"), "{}", lines[0]);
        assert!(lines[3].contains("recomputed 232.0 fF"), "{}", lines[3]);
    }
}
