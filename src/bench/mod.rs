pub mod chain;
pub mod env;
pub mod fanout;
pub mod kit_median;
pub mod library;
pub mod map;
pub mod sta;
pub mod stage;
pub mod unseen;

use anyhow::Result;

/// The largest figure and its name; the first on a tie. Empty or non-finite fails.
pub fn worst(figures: &[(String, f64)]) -> Result<(String, f64)> {
    let values: Vec<f64> = figures.iter().map(|(_, x)| *x).collect();
    let i = crate::cells::argmax(&values)?;
    Ok(figures[i].clone())
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn worst_picks_in_both_orders() {
        let a = ("chain_R_rise_pct".to_string(), 3.0);
        let b = ("chain_SL_fall_pct".to_string(), 7.5);
        assert_eq!(worst(&[a.clone(), b.clone()]).unwrap(), b);
        assert_eq!(worst(&[b.clone(), a.clone()]).unwrap(), b);
        let tie = ("chain_L_rise_pct".to_string(), 7.5);
        assert_eq!(worst(&[tie.clone(), b.clone()]).unwrap(), tie);
        assert!(worst(&[]).is_err());
        assert!(worst(&[a, ("x".to_string(), f64::NAN)]).is_err());
    }
}
