// ------------------------------------------------------------------------------
// prims/pattern.rs         Finger patterns of a MOS array
// ------------------------------------------------------------------------------

use crate::error::{Error, Result};

/// Rows of device letters, bottom row first, written `ABBA/BAAB`.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pattern {
    rows: Vec<Vec<char>>,
}

impl Pattern {
    /// Read a pattern whose letters must all name one of `letters`.
    pub fn parse(text: &str, letters: &[char]) -> Result<Pattern> {
        if text.trim().is_empty() {
            return Err(Error::Parameter("an empty finger pattern".to_string()));
        }
        let mut rows = Vec::new();
        for (index, row) in text.split('/').enumerate() {
            if row.is_empty() {
                return Err(Error::Parameter(format!("row {} of pattern {text:?} is empty", index + 1)));
            }
            let mut fingers = Vec::new();
            for (position, letter) in row.chars().enumerate() {
                if !letters.contains(&letter) {
                    return Err(Error::Parameter(format!(
                        "pattern {text:?} names device {letter:?} at finger {} of row {}, \
                         which is none of the array's devices {letters:?}",
                        position + 1,
                        index + 1
                    )));
                }
                fingers.push(letter);
            }
            rows.push(fingers);
        }
        let first = rows[0].len();
        if let Some((index, row)) = rows.iter().enumerate().find(|(_, row)| row.len() != first) {
            return Err(Error::Parameter(format!(
                "pattern {text:?} has rows of unequal length: row 1 has {first} fingers and row {} has {}",
                index + 1,
                row.len()
            )));
        }
        Ok(Pattern { rows })
    }

    pub fn rows(&self) -> &[Vec<char>] {
        &self.rows
    }

    pub fn count(&self, letter: char) -> usize {
        self.rows.iter().flatten().filter(|&&c| c == letter).count()
    }

    /// Mean finger position of a device, as (finger, row) from the lower left.
    pub fn centroid(&self, letter: char) -> Option<(f64, f64)> {
        let places: Vec<(f64, f64)> = self
            .rows
            .iter()
            .enumerate()
            .flat_map(|(y, row)| {
                row.iter().enumerate().filter(|(_, &c)| c == letter).map(move |(x, _)| (x as f64, y as f64))
            })
            .collect();
        if places.is_empty() {
            return None;
        }
        let n = places.len() as f64;
        Some((places.iter().map(|p| p.0).sum::<f64>() / n, places.iter().map(|p| p.1).sum::<f64>() / n))
    }
}

impl std::fmt::Display for Pattern {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        let rows: Vec<String> = self.rows.iter().map(|row| row.iter().collect()).collect();
        write!(f, "{}", rows.join("/"))
    }
}
