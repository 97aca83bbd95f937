// ------------------------------------------------------------------------------
// records.rs               Whitespace-separated records of text files
// ------------------------------------------------------------------------------

use crate::error::{Error, Result};

/// One data line: its number in the file, counted from 1, and its fields.
#[derive(Debug, Clone, PartialEq)]
pub struct Record<'a> {
    pub line:   usize,
    pub fields: Vec<&'a str>,
}

impl Record<'_> {
    /// An error that names the file and the line.
    pub fn error(&self, file: &str, what: String) -> Error {
        Error::Parameter(format!("{file}, line {}: {what}", self.line))
    }
}

/// The data lines of a text, each of exactly the columns named. Blank lines
/// and everything from '#' on are skipped.
pub fn records<'a>(text: &'a str, file: &str, columns: &[&str]) -> Result<Vec<Record<'a>>> {
    let mut records = Vec::new();
    for (index, raw) in text.lines().enumerate() {
        let data = raw.split('#').next().unwrap_or("").trim();
        if data.is_empty() {
            continue;
        }
        let record = Record { line: index + 1, fields: data.split_whitespace().collect() };
        if record.fields.len() != columns.len() {
            return Err(record.error(
                file,
                format!(
                    "{} fields where {} are expected ({})",
                    record.fields.len(),
                    columns.len(),
                    columns.join(", ")
                ),
            ));
        }
        records.push(record);
    }
    Ok(records)
}
