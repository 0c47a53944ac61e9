// ------------------------------------------------------------------
// deck.rs: shared parts of every rendered deck
// ------------------------------------------------------------------

use anyhow::Result;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use crate::spice::{self, Runner};

pub struct Context<'a> {
    pub runner: &'a Runner,
    pub root: PathBuf,
    pub header: String,
    pub netlist: String,
    pub label: String,
}

impl Context<'_> {
    // The characteriser writes its header in place; a bench includes signoff's.
    pub fn render(&self, template: &str, title: &str, mut values: BTreeMap<&str, String>) -> Result<String> {
        values.insert("title", format!("{title} ({})", self.label));
        values.insert("header", self.header.clone());
        values.insert("netlist", self.netlist.clone());
        spice::render(&spice::template(&self.root, template)?, &values)
    }

    pub fn job_label(&self, step: &str) -> String {
        format!("{}_{step}", self.label)
    }
}

pub fn include_line(path: &Path) -> String {
    format!(".include \"{}\"", path.display())
}

// Numbers for a deck: plain, with enough digits to carry 0.1 uV.
pub fn number(value: f64) -> String {
    let text = format!("{value:.9}");
    let text = text.trim_end_matches('0').trim_end_matches('.');
    if text == "-0" { "0".to_string() } else { text.to_string() }
}

// pwl pairs of index and value, wrapped as SPICE continuation lines
pub fn pwl_pairs(values: &[f64]) -> String {
    let mut points: Vec<(f64, f64)> = values.iter().enumerate().map(|(index, value)| (index as f64, *value)).collect();
    if values.len() == 1 {
        points.push((1.0, values[0]));
    }
    pwl_points(&points)
}

// pwl pairs of abscissa and value, six to a line
pub fn pwl_points(points: &[(f64, f64)]) -> String {
    let pairs: Vec<String> = points.iter().map(|(x, y)| format!("{},{}", number(*x), number(*y))).collect();
    let mut text = String::new();
    for (index, pair) in pairs.iter().enumerate() {
        if index > 0 {
            text += if index % 6 == 0 { ",\n+ " } else { ", " };
        }
        text += pair;
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn numbers_are_plain() {
        assert_eq!(number(-3.3), "-3.3");
        assert_eq!(number(0.0), "0");
        assert_eq!(number(-0.0), "0");
        assert_eq!(number(1.0 / 3.0), "0.333333333");
        assert_eq!(number(6.6), "6.6");
    }

    #[test]
    fn single_point_gets_a_second_index() {
        assert_eq!(pwl_pairs(&[1.5]), "0,1.5, 1,1.5");
        let many = pwl_pairs(&[0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0]);
        assert_eq!(many, "0,0, 1,1, 2,2, 3,3, 4,4, 5,5,\n+ 6,6");
        assert_eq!(pwl_points(&[(-0.5, 1e-3), (2.25, -3.0)]), "-0.5,0.001, 2.25,-3");
    }
}
