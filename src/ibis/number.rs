// ------------------------------------------------------------------
// number.rs: IBIS number reading and SI formatting
// ------------------------------------------------------------------

use std::fmt;

use nom::branch::alt;
use nom::bytes::complete::tag;
use nom::character::complete::{char, digit0, digit1, one_of};
use nom::combinator::{map, opt, recognize};
use nom::sequence::{pair, preceded, tuple};
use nom::IResult;

pub const SIGNIFICANT_DIGITS: usize = 6;

// ------------------------------------------------------------------
// Formatting
// ------------------------------------------------------------------

pub fn format_significant(value: f64) -> String {
    if value == 0.0 {
        return "0.0".to_string();
    }
    if !value.is_finite() {
        return value.to_string();
    }
    let scientific = format!("{:.*e}", SIGNIFICANT_DIGITS - 1, value);
    let exponent = decimal_exponent(&scientific);
    if (-3..SIGNIFICANT_DIGITS as i32).contains(&exponent) {
        let decimals = (SIGNIFICANT_DIGITS as i32 - 1 - exponent) as usize;
        format!("{:.*}", decimals, value)
    } else {
        scientific
    }
}

// The suffix follows the mantissa's power of ten, and a power with no
// entry is written without a suffix, as plain amperes.
pub fn format_current(amperes: f64) -> String {
    const SUFFIXES: [(i32, &str); 4] = [(-3, "m"), (-6, "u"), (-9, "n"), (-12, "p")];

    if amperes == 0.0 || !amperes.is_finite() {
        return format_significant(amperes);
    }
    let exponent = decimal_exponent(&format!("{:.*e}", SIGNIFICANT_DIGITS - 1, amperes));
    let power = (exponent.div_euclid(3) * 3).clamp(-12, 0);
    let suffix = SUFFIXES
        .iter()
        .find(|(scale, _)| *scale == power)
        .map_or("", |(_, suffix)| *suffix);
    format_scaled(amperes, power, suffix)
}

pub fn format_voltage(volts: f64) -> String {
    if volts == 0.0 {
        return "0.0000".to_string();
    }
    format!("{:.4}", volts)
}

pub fn format_time(seconds: f64) -> String {
    if seconds.abs() >= 100e-12 {
        format_scaled(seconds, -9, "n")
    } else {
        format_scaled(seconds, -12, "p")
    }
}

// V-t times keep 0.1 ps at every scale, so the picosecond steps of a
// waveform up to 1 us are not merged by rounding.
pub fn format_waveform_time(seconds: f64) -> String {
    if seconds == 0.0 {
        "0.0".to_string()
    } else if seconds.abs() < 100e-12 {
        format!("{:.1}p", seconds * 1e12)
    } else if seconds.abs() < 1e-6 {
        format!("{:.4}n", seconds * 1e9)
    } else {
        format!("{:.7}u", seconds * 1e6)
    }
}

pub fn format_capacitance(farads: f64) -> String {
    if farads.abs() >= 1e-12 {
        format_scaled(farads, -12, "p")
    } else {
        format_scaled(farads, -15, "f")
    }
}

pub fn format_resistance(ohms: f64) -> String {
    ohms.to_string()
}

fn format_scaled(value: f64, power: i32, suffix: &str) -> String {
    format!(
        "{}{}",
        format_significant(value * 10f64.powi(-power)),
        suffix
    )
}

fn decimal_exponent(scientific: &str) -> i32 {
    scientific
        .rsplit_once('e')
        .and_then(|(_, exponent)| exponent.parse().ok())
        .unwrap_or(0)
}

// ------------------------------------------------------------------
// Reading
// ------------------------------------------------------------------

#[derive(Debug, Clone, PartialEq, Eq)]
pub enum NumberError {
    NotANumber(String),
    UnknownSuffix(String),
}

impl fmt::Display for NumberError {
    fn fmt(&self, formatter: &mut fmt::Formatter) -> fmt::Result {
        match self {
            NumberError::NotANumber(token) => {
                write!(formatter, "expected a number, found '{}'", token)
            }
            NumberError::UnknownSuffix(suffix) => {
                write!(formatter, "unknown unit suffix '{}'", suffix)
            }
        }
    }
}

impl std::error::Error for NumberError {}

fn mantissa(input: &str) -> IResult<&str, &str> {
    recognize(pair(
        opt(one_of("+-")),
        alt((
            recognize(pair(digit1, opt(pair(char('.'), digit0)))),
            recognize(pair(char('.'), digit1)),
        )),
    ))(input)
}

fn exponent(input: &str) -> IResult<&str, &str> {
    preceded(one_of("eE"), recognize(pair(opt(one_of("+-")), digit1)))(input)
}

// IBIS scale letters are case sensitive: M is mega and m is milli.
fn scale(input: &str) -> IResult<&str, i32> {
    map(one_of("TGMkmunpf"), |letter| match letter {
        'T' => 12,
        'G' => 9,
        'M' => 6,
        'k' => 3,
        'm' => -3,
        'u' => -6,
        'n' => -9,
        'p' => -12,
        _ => -15,
    })(input)
}

fn unit(input: &str) -> IResult<&str, &str> {
    alt((
        tag("Ohm"),
        tag("ohm"),
        tag("V"),
        tag("A"),
        tag("F"),
        tag("s"),
        tag("H"),
    ))(input)
}

fn number(input: &str) -> IResult<&str, (&str, Option<&str>)> {
    pair(mantissa, opt(exponent))(input)
}

fn suffix(input: &str) -> IResult<&str, (Option<i32>, Option<&str>)> {
    tuple((opt(scale), opt(unit)))(input)
}

/// Reads one IBIS number token. `NA` gives `None`.
pub fn parse_number(token: &str) -> Result<Option<f64>, NumberError> {
    if token == "NA" {
        return Ok(None);
    }
    let not_a_number = || NumberError::NotANumber(token.to_string());

    let (rest, (digits, written_exponent)) = number(token).map_err(|_| not_a_number())?;
    let (after, (power, _)) = suffix(rest).map_err(|_| not_a_number())?;
    if !after.is_empty() {
        return Err(NumberError::UnknownSuffix(rest.to_string()));
    }

    // Shift the decimal exponent instead of multiplying, so that 36.5912m
    // reads as the double nearest to 0.0365912.
    let written: i64 = written_exponent
        .map_or(Ok(0), str::parse)
        .map_err(|_| not_a_number())?;
    let total = written + i64::from(power.unwrap_or(0));
    let value: f64 = format!("{}e{}", digits, total)
        .parse()
        .map_err(|_| not_a_number())?;
    if value.is_finite() {
        Ok(Some(value))
    } else {
        Err(not_a_number())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn current_in_milliamperes() {
        assert_eq!(format_current(36.5912e-3), "36.5912m");
        assert_eq!(format_current(-36.5912e-3), "-36.5912m");
    }

    #[test]
    fn current_in_amperes() {
        assert_eq!(format_current(-1.93604), "-1.93604");
    }

    #[test]
    fn current_in_nanoamperes() {
        assert_eq!(format_current(612.345e-9), "612.345n");
    }

    #[test]
    fn current_zero() {
        assert_eq!(format_current(0.0), "0.0");
        assert_eq!(format_current(-0.0), "0.0");
    }

    #[test]
    fn current_rounding_moves_suffix() {
        assert_eq!(format_current(999.9996e-6), "1.00000m");
    }

    #[test]
    fn current_outside_scales() {
        assert_eq!(format_current(1.5e-15), "0.00150000p");
        assert_eq!(format_current(1234.5), "1234.50");
    }

    #[test]
    fn voltage_four_decimals() {
        assert_eq!(format_voltage(-3.3), "-3.3000");
        assert_eq!(format_voltage(6.6), "6.6000");
        assert_eq!(format_voltage(-0.0), "0.0000");
    }

    #[test]
    fn time_and_capacitance() {
        assert_eq!(format_time(0.38e-9), "0.380000n");
        assert_eq!(format_time(1.25e-9), "1.25000n");
        assert_eq!(format_time(45e-12), "45.0000p");
        assert_eq!(format_capacitance(2.5e-12), "2.50000p");
        assert_eq!(format_capacitance(800e-15), "800.000f");
    }

    #[test]
    fn waveform_time_to_a_tenth_of_a_picosecond() {
        assert_eq!(format_waveform_time(0.0), "0.0");
        assert_eq!(format_waveform_time(-0.0), "0.0");
        assert_eq!(format_waveform_time(45e-12), "45.0p");
        assert_eq!(format_waveform_time(0.38e-9), "0.3800n");
        assert_eq!(format_waveform_time(999.999e-9), "999.9990n");
        assert_eq!(format_waveform_time(1e-6), "1.0000000u");
        for step in 0..=1000 {
            let seconds = step as f64 * 999.9997e-12;
            let read = parse_number(&format_waveform_time(seconds))
                .unwrap()
                .unwrap();
            assert!((read - seconds).abs() <= 0.05e-12, "{}", seconds);
        }
    }

    #[test]
    fn plain_significant() {
        assert_eq!(format_significant(0.912), "0.912000");
        assert_eq!(format_significant(27.0), "27.0000");
        assert_eq!(format_resistance(50.0), "50");
    }

    #[test]
    fn reads_milli_and_mega() {
        assert_eq!(parse_number("36.5912m"), Ok(Some(0.0365912)));
        assert_eq!(parse_number("2M"), Ok(Some(2e6)));
    }

    #[test]
    fn reads_exponents_and_units() {
        assert_eq!(parse_number("-1.5e-3"), Ok(Some(-1.5e-3)));
        assert_eq!(parse_number("2.5pF"), Ok(Some(2.5e-12)));
        assert_eq!(parse_number("3.3V"), Ok(Some(3.3)));
        assert_eq!(parse_number("50Ohm"), Ok(Some(50.0)));
        assert_eq!(parse_number(".5E1"), Ok(Some(5.0)));
        assert_eq!(parse_number("NA"), Ok(None));
    }

    #[test]
    fn refuses_unknown_suffix() {
        assert_eq!(
            parse_number("1.0x"),
            Err(NumberError::UnknownSuffix("x".to_string()))
        );
        assert_eq!(
            NumberError::UnknownSuffix("x".to_string()).to_string(),
            "unknown unit suffix 'x'"
        );
        assert!(matches!(
            parse_number("1e"),
            Err(NumberError::UnknownSuffix(_))
        ));
        assert!(matches!(
            parse_number("1.0mx"),
            Err(NumberError::UnknownSuffix(_))
        ));
    }

    #[test]
    fn refuses_words() {
        assert_eq!(
            parse_number("abc"),
            Err(NumberError::NotANumber("abc".to_string()))
        );
        assert!(parse_number("1e999").is_err());
    }

    #[test]
    fn formatted_values_read_back() {
        for value in [36.5912e-3, -1.93604, 612.345e-9, 1.5e-15, 4.2e-12, 1234.5] {
            let read = parse_number(&format_current(value)).unwrap().unwrap();
            assert!((read - value).abs() <= value.abs() * 1e-6);
        }
    }
}
