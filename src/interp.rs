// ------------------------------------------------------------------
// interp.rs: monotone cubic, linear and local quadratic fits
// ------------------------------------------------------------------

use anyhow::{anyhow, bail, ensure, Result};
use nalgebra::{DMatrix, DVector};

const RELATIVE_SLACK: f64 = 1e-12;
const QUADRATIC_POINTS: usize = 4;
const RANK_FLOOR: f64 = 1e-10;

// ------------------------------------------------------------------
// Table checks
// ------------------------------------------------------------------

fn check_table(x: &[f64], y: &[f64], minimum: usize) -> Result<()> {
    ensure!(
        x.len() == y.len(),
        "table has {} abscissas but {} values",
        x.len(),
        y.len()
    );
    ensure!(
        x.len() >= minimum,
        "table has {} points, at least {} are needed",
        x.len(),
        minimum
    );
    if let Some(index) = x
        .iter()
        .zip(y)
        .position(|(a, b)| !a.is_finite() || !b.is_finite())
    {
        bail!(
            "table point {} is not finite ({}, {})",
            index,
            x[index],
            y[index]
        );
    }
    if let Some(index) = x.windows(2).position(|pair| pair[1] <= pair[0]) {
        bail!(
            "table abscissas are not strictly increasing at point {} ({} then {})",
            index + 1,
            x[index],
            x[index + 1]
        );
    }
    Ok(())
}

// interval index and clamped abscissa
fn locate(x: &[f64], at: f64) -> Result<(usize, f64)> {
    let first = x[0];
    let last = x[x.len() - 1];
    let slack = RELATIVE_SLACK * first.abs().max(last.abs()).max(last - first);
    ensure!(
        at.is_finite() && at >= first - slack && at <= last + slack,
        "{} lies outside the table range [{}, {}]",
        at,
        first,
        last
    );
    let at = at.clamp(first, last);
    let index = x.partition_point(|&knot| knot <= at).clamp(1, x.len() - 1) - 1;
    Ok((index, at))
}

// ------------------------------------------------------------------
// Monotone piecewise cubic
// ------------------------------------------------------------------

#[derive(Debug, Clone)]
pub struct Pchip {
    knots: Vec<f64>,
    values: Vec<f64>,
    slopes: Vec<f64>,
}

impl Pchip {
    pub fn new(x: &[f64], y: &[f64]) -> Result<Pchip> {
        check_table(x, y, 2)?;
        Ok(Pchip {
            knots: x.to_vec(),
            values: y.to_vec(),
            slopes: fritsch_carlson(x, y),
        })
    }

    pub fn eval(&self, x: f64) -> Result<f64> {
        let (index, x) = locate(&self.knots, x)?;
        let width = self.knots[index + 1] - self.knots[index];
        let t = (x - self.knots[index]) / width;
        let t2 = t * t;
        let t3 = t2 * t;
        let h00 = 2.0 * t3 - 3.0 * t2 + 1.0;
        let h10 = t3 - 2.0 * t2 + t;
        let h01 = 3.0 * t2 - 2.0 * t3;
        let h11 = t3 - t2;
        Ok(h00 * self.values[index]
            + h10 * width * self.slopes[index]
            + h01 * self.values[index + 1]
            + h11 * width * self.slopes[index + 1])
    }

    pub fn knots(&self) -> &[f64] {
        &self.knots
    }
}

fn fritsch_carlson(x: &[f64], y: &[f64]) -> Vec<f64> {
    let count = x.len();
    let widths: Vec<f64> = x.windows(2).map(|pair| pair[1] - pair[0]).collect();
    let secants: Vec<f64> = (0..count - 1)
        .map(|k| (y[k + 1] - y[k]) / widths[k])
        .collect();
    if count == 2 {
        return vec![secants[0]; 2];
    }

    // three-point estimates
    let mut slopes = vec![0.0; count];
    for k in 1..count - 1 {
        let (left, right) = (secants[k - 1], secants[k]);
        if left * right > 0.0 {
            slopes[k] = (widths[k] * left + widths[k - 1] * right) / (widths[k - 1] + widths[k]);
        }
    }
    slopes[0] = end_slope(widths[0], widths[1], secants[0], secants[1]);
    slopes[count - 1] = end_slope(
        widths[count - 2],
        widths[count - 3],
        secants[count - 2],
        secants[count - 3],
    );

    // monotonicity limiter
    for k in 0..count - 1 {
        if secants[k] == 0.0 {
            slopes[k] = 0.0;
            slopes[k + 1] = 0.0;
            continue;
        }
        let alpha = slopes[k] / secants[k];
        let beta = slopes[k + 1] / secants[k];
        let radius = alpha.hypot(beta);
        if radius > 3.0 {
            let scale = 3.0 / radius;
            slopes[k] = scale * alpha * secants[k];
            slopes[k + 1] = scale * beta * secants[k];
        }
    }
    slopes
}

fn end_slope(near_width: f64, far_width: f64, near_secant: f64, far_secant: f64) -> f64 {
    let slope = ((2.0 * near_width + far_width) * near_secant - near_width * far_secant)
        / (near_width + far_width);
    if slope * near_secant <= 0.0 {
        0.0
    } else if near_secant * far_secant <= 0.0 && slope.abs() > 3.0 * near_secant.abs() {
        3.0 * near_secant
    } else {
        slope
    }
}

// ------------------------------------------------------------------
// Linear table lookup
// ------------------------------------------------------------------

// An I-V table's typ current at a voltage of its own axis, read linearly as an IBIS simulator reads it
pub fn rows_linear(rows: &[crate::ibis::IvRow], at: f64) -> Result<f64> {
    let x: Vec<f64> = rows.iter().map(|row| row.voltage).collect();
    let y: Vec<f64> = rows.iter().map(|row| row.typ).collect();
    interp_linear(&x, &y, at)
}

pub fn interp_linear(x: &[f64], y: &[f64], at: f64) -> Result<f64> {
    check_table(x, y, 2)?;
    let (index, at) = locate(x, at)?;
    let t = (at - x[index]) / (x[index + 1] - x[index]);
    Ok((1.0 - t) * y[index] + t * y[index + 1])
}

// Slopes of the intervals that end and start at a point; the first and last
// points take their one interval's slope on both sides
pub fn slopes_linear(x: &[f64], y: &[f64], at: f64) -> Result<(f64, f64)> {
    check_table(x, y, 2)?;
    let (index, at) = locate(x, at)?;
    let slope = |index: usize| (y[index + 1] - y[index]) / (x[index + 1] - x[index]);
    let before = if index > 0 && at == x[index] { slope(index - 1) } else { slope(index) };
    Ok((before, slope(index)))
}

// ------------------------------------------------------------------
// Local quadratic least squares
// ------------------------------------------------------------------

pub fn local_quadratic(x: &[f64], y: &[f64], at: f64) -> Result<f64> {
    check_table(x, y, 3)?;
    ensure!(at.is_finite(), "quadratic fit requested at {}", at);

    // nearest points, stable so ties go to the lower index
    let mut order: Vec<usize> = (0..x.len()).collect();
    order.sort_by(|&a, &b| (x[a] - at).abs().total_cmp(&(x[b] - at).abs()));
    order.truncate(QUADRATIC_POINTS);

    // The abscissas are centred on the evaluation point and scaled to unit
    // reach, which keeps the Vandermonde matrix well conditioned and makes
    // the constant coefficient the fitted value.
    let reach = order.iter().map(|&k| (x[k] - at).abs()).fold(0.0, f64::max);
    let vandermonde = DMatrix::from_fn(order.len(), 3, |row, column| {
        ((x[order[row]] - at) / reach).powi(column as i32)
    });
    let rhs = DVector::from_iterator(order.len(), order.iter().map(|&k| y[k]));

    let svd = vandermonde.svd(true, true);
    let largest = svd.singular_values.max();
    let smallest = svd.singular_values.min();
    ensure!(
        smallest > RANK_FLOOR * largest,
        "quadratic fit at {} is rank deficient",
        at
    );
    let coefficients = svd
        .solve(&rhs, 0.0)
        .map_err(|message| anyhow!("quadratic fit at {}: {}", at, message))?;
    Ok(coefficients[0])
}

// ------------------------------------------------------------------
// Tests
// ------------------------------------------------------------------

#[cfg(test)]
mod tests {
    use super::*;

    const X: [f64; 4] = [0.0, 1.0, 3.0, 4.0];
    const Y: [f64; 4] = [0.0, 1.0, 5.0, 6.0];

    #[test]
    fn pchip_exact_at_knots() {
        let pchip = Pchip::new(&X, &Y).unwrap();
        for (x, y) in X.iter().zip(Y) {
            assert_eq!(pchip.eval(*x).unwrap(), y);
        }
    }

    #[test]
    fn pchip_does_not_overshoot_monotone_data() {
        let x = [0.0, 0.5, 0.6, 2.0, 2.1, 4.0];
        let y = [0.0, 0.0, 1.0, 1.1, 9.0, 9.0];
        let pchip = Pchip::new(&x, &y).unwrap();
        let mut previous = pchip.eval(0.0).unwrap();
        for step in 1..=4000 {
            let value = pchip.eval(4.0 * step as f64 / 4000.0).unwrap();
            assert!(value >= previous - 1e-12, "drops at step {}", step);
            assert!((-1e-12..=9.0 + 1e-12).contains(&value));
            previous = value;
        }
    }

    // Hand calculation of the slopes: secants 1, 2, 1; interior (2*1 + 1*2)/3 = 4/3 at both
    // inner knots; ends ((2+2)*1 - 2)/3 = 2/3; no limiting.
    #[test]
    fn pchip_matches_hand_hermite() {
        let pchip = Pchip::new(&X, &Y).unwrap();
        let t: f64 = 0.25;
        let width = 2.0;
        let expected = (2.0 * t.powi(3) - 3.0 * t * t + 1.0) * 1.0
            + (t.powi(3) - 2.0 * t * t + t) * width * (4.0 / 3.0)
            + (3.0 * t * t - 2.0 * t.powi(3)) * 5.0
            + (t.powi(3) - t * t) * width * (4.0 / 3.0);
        assert!((expected - 1.875).abs() < 1e-15);
        assert!((pchip.eval(1.5).unwrap() - 1.875).abs() < 1e-12);
    }

    #[test]
    fn pchip_last_interval() {
        let pchip = Pchip::new(&X, &Y).unwrap();
        let expected = 0.5 * 5.0 + 0.125 * (4.0 / 3.0) + 0.5 * 6.0 - 0.125 * (2.0 / 3.0);
        assert!((pchip.eval(3.5).unwrap() - expected).abs() < 1e-12);
    }

    #[test]
    fn pchip_rejects_points_beyond_range() {
        let pchip = Pchip::new(&X, &Y).unwrap();
        assert!(pchip.eval(4.0 + 1e-6).is_err());
        assert!(pchip.eval(-1e-6).is_err());
        assert!(pchip.eval(4.0 + 1e-14).is_ok());
    }

    #[test]
    fn pchip_rejects_bad_abscissas() {
        assert!(Pchip::new(&[0.0, 2.0, 1.0], &[0.0, 1.0, 2.0]).is_err());
        assert!(Pchip::new(&[0.0, 1.0, 1.0], &[0.0, 1.0, 2.0]).is_err());
        assert!(Pchip::new(&[0.0], &[0.0]).is_err());
    }

    #[test]
    fn pchip_rejects_nan() {
        assert!(Pchip::new(&[0.0, 1.0, 2.0], &[0.0, f64::NAN, 2.0]).is_err());
        assert!(Pchip::new(&[0.0, f64::NAN, 2.0], &[0.0, 1.0, 2.0]).is_err());
    }

    #[test]
    fn linear_off_grid() {
        assert!((interp_linear(&X, &Y, 2.5).unwrap() - 4.0).abs() < 1e-12);
    }

    #[test]
    fn linear_last_interval() {
        assert!((interp_linear(&X, &Y, 3.25).unwrap() - 5.25).abs() < 1e-12);
    }

    #[test]
    fn linear_exactly_last_point() {
        assert_eq!(interp_linear(&X, &Y, 4.0).unwrap(), 6.0);
    }

    #[test]
    fn linear_beyond_last_point() {
        assert!(interp_linear(&X, &Y, 4.001).is_err());
    }

    #[test]
    fn slopes_on_both_sides() {
        assert_eq!(slopes_linear(&X, &Y, 0.0).unwrap(), (1.0, 1.0));
        assert_eq!(slopes_linear(&X, &Y, 1.0).unwrap(), (1.0, 2.0));
        assert_eq!(slopes_linear(&X, &Y, 2.0).unwrap(), (2.0, 2.0));
        assert_eq!(slopes_linear(&X, &Y, 3.0).unwrap(), (2.0, 1.0));
        assert_eq!(slopes_linear(&X, &Y, 4.0).unwrap(), (1.0, 1.0));
        assert!(slopes_linear(&X, &Y, 4.5).is_err());
    }

    #[test]
    fn quadratic_exact_on_parabola() {
        let x = [-1.0, 0.2, 0.7, 1.5, 3.0, 4.5];
        let y: Vec<f64> = x.iter().map(|v| 2.0 * v * v - 3.0 * v + 0.5).collect();
        for at in [0.45, 1.1, 4.0] {
            let expected = 2.0 * at * at - 3.0 * at + 0.5;
            assert!((local_quadratic(&x, &y, at).unwrap() - expected).abs() < 1e-12);
        }
    }

    #[test]
    fn quadratic_needs_three_points() {
        assert!(local_quadratic(&[0.0, 1.0], &[0.0, 1.0], 0.5).is_err());
    }
}
