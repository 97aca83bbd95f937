// ------------------------------------------------------------------------------
// error.rs                 Errors of generators and writers
// ------------------------------------------------------------------------------

use std::fmt;

#[derive(Debug, Clone, PartialEq)]
pub enum Error {
    /// A parameter that breaks a design rule of the kit.
    Rule {
        rule:    &'static str,
        what:    String,
        value:   i64,
        limit:   i64,
        meaning: &'static str,
    },
    /// A parameter that no rule covers but the generator cannot draw.
    Parameter(String),
    /// A failure to write or read a view.
    Io(String),
}

pub type Result<T> = std::result::Result<T, Error>;

impl fmt::Display for Error {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        match self {
            Error::Rule { rule, what, value, limit, meaning } => write!(
                f,
                "{what} of {value} nm breaks rule {rule}: {meaning} {limit} nm"
            ),
            Error::Parameter(text) => write!(f, "{text}"),
            Error::Io(text) => write!(f, "{text}"),
        }
    }
}

impl std::error::Error for Error {}

impl From<std::io::Error> for Error {
    fn from(error: std::io::Error) -> Self {
        Error::Io(error.to_string())
    }
}
