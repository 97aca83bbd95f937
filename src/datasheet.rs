// ------------------------------------------------------------------------------
// datasheet.rs             Datasheet of the primitives from a signoff run
// ------------------------------------------------------------------------------

use std::fmt::Write;
use std::path::Path;

use serde_json::Value;

use crate::error::{Error, Result};

const COMMAND: &str = "trillage datasheet";
const NAME:    &str = "primitives_datasheet.rst";
const TITLE:   &str = "Layout primitives, datasheet";
const RULE:    &str = ".. -----------------------------------------------------------------------------";
const COLUMNS: [&str; 4] = ["row", "where", "value", "unit"];

/// A row of the specification.
struct Row {
    name:    String,
    about:   String,
    unit:    String,
    min:     Option<f64>,
    max:     Option<f64>,
    stretch: bool,
}

/// A value of values.csv with the corner or samples it was measured at.
#[derive(Clone)]
struct Measure {
    value:  f64,
    corner: String,
}

struct Configuration {
    limits: String,
    rows:   Vec<Row>,
    cells:  Vec<String>,
}

struct Report {
    file: String,
    json: Value,
}

// ==== Entry ===================================================================

/// The text of doc/primitives_datasheet.rst, from a configuration and the
/// spec/values.csv and report.json of a run of it.
pub fn write(config: &Path, values: &Path, report: &Path) -> Result<String> {
    let configuration = read_configuration(config)?;
    let measures = read_values(values, &configuration, &config.display().to_string())?;
    let report = read_report(report)?;
    document(&config.display().to_string(), &configuration, &measures, &report)
}

fn read_text(what: &str, path: &Path) -> Result<String> {
    std::fs::read_to_string(path).map_err(|error| Error::Io(format!("cannot read {what} {}: {error}", path.display())))
}

// ==== Configuration ===========================================================

fn read_toml(path: &Path) -> Result<toml::Table> {
    let text = read_text("configuration", path)?;
    text.parse::<toml::Table>()
        .map_err(|error| Error::Parameter(format!("{} is not TOML: {error}", path.display())))
}

fn read_configuration(path: &Path) -> Result<Configuration> {
    let file = path.display().to_string();
    let config = read_toml(path)?;

    // Included files, named from the project's root as signoff does. The
    // limits file comes first, and the others may add rows too.
    let included: Vec<String> = match config.get("include") {
        Some(toml::Value::String(limits)) => vec![limits.clone()],
        Some(toml::Value::Array(files)) => files
            .iter()
            .map(|name| name.as_str().map(String::from))
            .collect::<Option<_>>()
            .ok_or_else(|| Error::Parameter(format!("{file}: include holds a value that is not a file name")))?,
        _ => Vec::new(),
    };
    let limits = match included.first() {
        Some(limits) => limits.clone(),
        None => return Err(Error::Parameter(format!("{file} includes no limits file"))),
    };
    let mut rows = Vec::new();
    for name in &included {
        rows.extend(read_rows(&read_toml(Path::new(name))?, name)?);
    }
    rows.extend(read_rows(&config, &file)?);
    for (index, row) in rows.iter().enumerate() {
        if rows[..index].iter().any(|other| other.name == row.name) {
            return Err(Error::Parameter(format!("row {} is given twice by {} and {file}", row.name, included.join(", "))));
        }
    }

    // Cells of [library], not the sweep's [[cell]] entries
    let listed = config
        .get("library")
        .and_then(|library| library.get("cells"))
        .and_then(|cells| cells.as_array())
        .ok_or_else(|| Error::Parameter(format!("{file} has no [library] cells list")))?;
    let mut cells = Vec::new();
    for cell in listed {
        let cell = cell
            .as_str()
            .ok_or_else(|| Error::Parameter(format!("{file}: cell {cell} of [library] is not a name")))?;
        cells.push(cell.to_string());
    }
    Ok(Configuration { limits, rows, cells })
}

fn read_rows(table: &toml::Table, file: &str) -> Result<Vec<Row>> {
    let Some(specs) = table.get("spec") else {
        return Ok(Vec::new());
    };
    let specs = specs
        .as_array()
        .ok_or_else(|| Error::Parameter(format!("{file}: spec is not a list of [[spec]] rows")))?;
    let mut rows = Vec::new();
    for (index, spec) in specs.iter().enumerate() {
        let name = spec
            .get("name")
            .and_then(|name| name.as_str())
            .ok_or_else(|| Error::Parameter(format!("{file}: [[spec]] row {} has no name", index + 1)))?
            .to_string();
        let text = |key: &str, required: bool| -> Result<String> {
            match spec.get(key) {
                Some(toml::Value::String(text)) => Ok(text.clone()),
                None if !required => Ok(String::new()),
                _ => Err(Error::Parameter(format!("{file}: row {name} has no {key} text"))),
            }
        };
        let bound = |key: &str| -> Result<Option<f64>> {
            match spec.get(key) {
                None => Ok(None),
                Some(toml::Value::Float(bound)) => Ok(Some(*bound)),
                Some(toml::Value::Integer(bound)) => Ok(Some(*bound as f64)),
                Some(other) => Err(Error::Parameter(format!("{file}: {key} {other} of row {name} is not a number"))),
            }
        };
        let stretch = match spec.get("stretch") {
            None => false,
            Some(toml::Value::Boolean(stretch)) => *stretch,
            Some(other) => {
                return Err(Error::Parameter(format!("{file}: stretch {other} of row {name} is not true or false")))
            }
        };
        let row = Row {
            about:   text("about", true)?,
            unit:    text("unit", false)?,
            min:     bound("min")?,
            max:     bound("max")?,
            stretch,
            name,
        };
        if !row.stretch && row.min.is_none() && row.max.is_none() {
            return Err(Error::Parameter(format!("{file}: binding row {} has neither min nor max", row.name)));
        }
        rows.push(row);
    }
    Ok(rows)
}

// ==== Values ==================================================================

/// The values of each row of the configuration, in its order.
fn read_values(path: &Path, configuration: &Configuration, config: &str) -> Result<Vec<Vec<Measure>>> {
    let file = path.display().to_string();
    let text = read_text("values file", path)?;
    let mut lines = text.lines().enumerate();

    // Header
    let header = match lines.next() {
        Some((_, line)) => split(line).map_err(|what| Error::Parameter(format!("{file}, line 1: {what}")))?,
        None => return Err(Error::Parameter(format!("{file} is empty"))),
    };
    let mut at = [0; COLUMNS.len()];
    for (slot, column) in at.iter_mut().zip(COLUMNS) {
        *slot = header
            .iter()
            .position(|name| name == column)
            .ok_or_else(|| Error::Parameter(format!("{file} has no column {column}")))?;
    }
    let [row_at, where_at, value_at, unit_at] = at;

    // Lines
    let mut measures = vec![Vec::new(); configuration.rows.len()];
    for (index, line) in lines {
        if line.trim().is_empty() {
            continue;
        }
        let here = |what: String| Error::Parameter(format!("{file}, line {}: {what}", index + 1));
        let fields = split(line).map_err(here)?;
        if fields.len() != header.len() {
            return Err(here(format!("{} fields where the header has {}", fields.len(), header.len())));
        }
        let name = &fields[row_at];
        let place = configuration
            .rows
            .iter()
            .position(|row| &row.name == name)
            .ok_or_else(|| here(format!("row {name} is no row of {config}")))?;
        let row = &configuration.rows[place];
        let value = fields[value_at]
            .trim()
            .parse::<f64>()
            .ok()
            .filter(|value| value.is_finite())
            .ok_or_else(|| here(format!("value {:?} of row {name} is not a number", fields[value_at])))?;
        if fields[unit_at] != row.unit {
            return Err(here(format!(
                "row {name} is in {:?} where {config} gives {:?}",
                fields[unit_at], row.unit
            )));
        }
        measures[place].push(Measure { value, corner: fields[where_at].clone() });
    }

    // Rows with no value
    for (row, found) in configuration.rows.iter().zip(&measures) {
        if found.is_empty() {
            return Err(Error::Parameter(format!("{file} holds no value of row {}", row.name)));
        }
    }
    Ok(measures)
}

/// The fields of a CSV line, where a quoted field may hold commas and "".
fn split(line: &str) -> std::result::Result<Vec<String>, String> {
    let mut fields = vec![String::new()];
    let mut quoted = false;
    let mut characters = line.trim_end_matches('\r').chars().peekable();
    while let Some(character) = characters.next() {
        let field = fields.last_mut().expect("one field at least");
        match (character, quoted) {
            ('"', false) if field.is_empty() => quoted = true,
            ('"', true) if characters.peek() == Some(&'"') => {
                field.push('"');
                characters.next();
            }
            ('"', true) => quoted = false,
            (',', false) => fields.push(String::new()),
            _ => field.push(character),
        }
    }
    if quoted {
        return Err("a quoted field is not closed".to_string());
    }
    Ok(fields)
}

/// The least and greatest measures, the first of equal values kept.
fn extremes(measures: &[Measure]) -> (&Measure, &Measure) {
    let mut least = &measures[0];
    let mut greatest = &measures[0];
    for measure in &measures[1..] {
        if measure.value < least.value {
            least = measure;
        }
        if measure.value > greatest.value {
            greatest = measure;
        }
    }
    (least, greatest)
}

// ==== Report ==================================================================

fn read_report(path: &Path) -> Result<Report> {
    let file = path.display().to_string();
    let text = read_text("report", path)?;
    let json = serde_json::from_str(&text).map_err(|error| Error::Parameter(format!("{file} is not JSON: {error}")))?;
    Ok(Report { file, json })
}

impl Report {
    fn text(&self, key: &str) -> Result<&str> {
        self.json[key]
            .as_str()
            .ok_or_else(|| Error::Parameter(format!("{} has no {key} text", self.file)))
    }

    fn figure(&self, name: &str) -> Result<f64> {
        match self.json["figures"].get(name) {
            Some(figure) => figure
                .as_f64()
                .ok_or_else(|| Error::Parameter(format!("{}: figure {name} is {figure}, not a number", self.file))),
            None => Err(Error::Parameter(format!("{} has no figure {name}", self.file))),
        }
    }

    /// The status and text of an item, or None where the check has no such item.
    fn item(&self, check: &str, name: &str) -> Result<Option<(&str, &str)>> {
        let items = self.json["checks"][check]["items"]
            .as_array()
            .ok_or_else(|| Error::Parameter(format!("{} has no items of check {check}", self.file)))?;
        let Some(item) = items.iter().find(|item| item["name"].as_str() == Some(name)) else {
            return Ok(None);
        };
        match (item["status"].as_str(), item["text"].as_str()) {
            (Some(status), Some(text)) => Ok(Some((status, text))),
            _ => Err(Error::Parameter(format!("{}: item {name} of check {check} has no status or text", self.file))),
        }
    }

    fn status(&self, check: &str, name: &str) -> Result<&str> {
        match self.item(check, name)? {
            Some((status, _)) => Ok(status),
            None => Err(Error::Parameter(format!("{} has no item {name} in check {check}", self.file))),
        }
    }

    /// Width and height in µm, as the LEF check reads them from the cell's LEF.
    fn size(&self, cell: &str) -> Result<(f64, f64)> {
        let name = format!("{cell}/size");
        let text = match self.item("lef", &name)? {
            Some((_, text)) => text,
            None => return Err(Error::Parameter(format!("{} has no item {name} in check lef", self.file))),
        };
        let size = text
            .strip_suffix(" um")
            .and_then(|size| size.split_once(" by "))
            .and_then(|(width, height)| Some((width.parse::<f64>().ok()?, height.parse::<f64>().ok()?)));
        size.ok_or_else(|| Error::Parameter(format!("{}: item {name} of check lef reads {text:?}, not a size", self.file)))
    }
}

// ==== Figures =================================================================

/// A figure rounded to four significant digits, with the minus sign and a
/// power of ten where printf's %g would take an exponent.
pub fn significant(value: f64) -> String {
    if value == 0.0 {
        return "0".to_string();
    }
    let scientific = format!("{value:.3e}");
    let (mantissa, exponent) = scientific.split_once('e').expect("an exponent");
    let exponent: i32 = exponent.parse().expect("a whole exponent");
    let text = if (-4..4).contains(&exponent) {
        let decimals = (3 - exponent).max(0) as usize;
        trim(&format!("{value:.decimals$}")).to_string()
    } else {
        let power: String = exponent.to_string().chars().map(superscript).collect();
        format!("{}·10{power}", trim(mantissa))
    };
    text.replace('-', "−")
}

fn trim(number: &str) -> &str {
    match number.contains('.') {
        true => number.trim_end_matches('0').trim_end_matches('.'),
        false => number,
    }
}

fn superscript(character: char) -> char {
    match character {
        '-' => '⁻',
        '0' => '⁰',
        '1' => '¹',
        '2' => '²',
        '3' => '³',
        '4' => '⁴',
        '5' => '⁵',
        '6' => '⁶',
        '7' => '⁷',
        '8' => '⁸',
        _   => '⁹',
    }
}

fn with_unit(value: f64, unit: &str) -> String {
    match unit {
        "" => significant(value),
        _ => format!("{} {unit}", significant(value)),
    }
}

fn limit(row: &Row) -> String {
    let text = match (row.min, row.max) {
        (Some(min), Some(max)) if min == -max => format!("±{}", significant(max)),
        (Some(min), Some(max)) => format!("{} to {}", significant(min), significant(max)),
        (Some(min), None) => format!("at least {}", significant(min)),
        (None, Some(max)) => format!("at most {}", significant(max)),
        (None, None) => return "no limit".to_string(),
    };
    match row.unit.as_str() {
        "" => text,
        unit => format!("{text} {unit}"),
    }
}

// ==== Document ================================================================

fn document(config: &str, configuration: &Configuration, measures: &[Vec<Measure>], report: &Report) -> Result<String> {
    let rows = rows_table(configuration, measures, report)?;
    let cells = cells_table(configuration, report)?;
    let name = report.text("name")?;
    let verdict = report.text("verdict")?;
    let mut text = String::new();

    // Banner and title
    let rule = "=".repeat(TITLE.chars().count());
    let indent = " ".repeat(NAME.len() + 2);
    let _ = writeln!(text, "{RULE}\n.. {NAME}  Generated by {COMMAND} from\n.. {indent}{config}\n{RULE}\n");
    let _ = writeln!(text, "{rule}\n{TITLE}\n{rule}\n");
    let opening = format!(
        "This datasheet gives the figures of the run ``{name}`` of ``signoff run {config}``, whose \
         verdict is {verdict}."
    );
    let _ = writeln!(text, "{}\n", wrap(&opening, "", ""));

    // Rows
    let limits = &configuration.limits;
    let about_rows = format!(
        "The following table gives every row of the specification, those of ``{limits}`` first \
         and then those of ``{config}``. The worst value and the state are those of the run's \
         ``report.json``. The least and greatest values and the corners at which they were \
         measured are those of its ``spec/values.csv``. A stretch row has no limit, and the \
         report gives for it the value at tt, or the statistic of its samples, in the column of \
         the worst value."
    );
    let _ = writeln!(text, "1 Rows\n======\n\n{}\n", wrap(&about_rows, "", ""));
    text.push_str(&table(&["Row", "Measures", "Limit", "Worst", "Least", "Greatest", "State"], &rows));

    // Cells
    let about_cells = "The following table gives every cell of the library in the order of the \
                       configuration. The size is the one that the run's LEF check read, and the \
                       area and the wiring capacitance are figures of the run. The states are \
                       those of the cell's DRC, LVS and extraction checks.";
    let _ = writeln!(text, "\n2 Cells\n=======\n\n{}\n", wrap(about_cells, "", ""));
    text.push_str(&table(&["Cell", "Size", "Area", "Wiring capacitance", "DRC", "LVS", "Extraction"], &cells));
    Ok(text)
}

fn rows_table(configuration: &Configuration, measures: &[Vec<Measure>], report: &Report) -> Result<Vec<Vec<String>>> {
    let mut lines = Vec::new();
    for (row, found) in configuration.rows.iter().zip(measures) {
        let worst = report.figure(&format!("spec.{}", row.name))?;
        let (least, greatest) = extremes(found);
        let state = match report.item("spec", &row.name)? {
            Some((status, _)) => status.to_string(),
            None if row.stretch => "stretch".to_string(),
            None => return Err(Error::Parameter(format!("{} has no item {} in check spec", report.file, row.name))),
        };
        lines.push(vec![
            format!("``{}``", row.name),
            row.about.clone(),
            limit(row),
            with_unit(worst, &row.unit),
            format!("{} at {}", with_unit(least.value, &row.unit), least.corner),
            format!("{} at {}", with_unit(greatest.value, &row.unit), greatest.corner),
            state,
        ]);
    }
    Ok(lines)
}

fn cells_table(configuration: &Configuration, report: &Report) -> Result<Vec<Vec<String>>> {
    let mut lines = Vec::new();
    for cell in &configuration.cells {
        let (width, height) = report.size(cell)?;
        lines.push(vec![
            format!("``{cell}``"),
            format!("{} µm × {} µm", significant(width), significant(height)),
            with_unit(report.figure(&format!("{cell}.area_um2"))?, "µm²"),
            with_unit(report.figure(&format!("{cell}.wiring_fF"))?, "fF"),
            report.status("drc", cell)?.to_string(),
            report.status("lvs", cell)?.to_string(),
            report.status("pex", cell)?.to_string(),
        ]);
    }
    Ok(lines)
}

/// A list-table with one header row.
fn table(header: &[&str], lines: &[Vec<String>]) -> String {
    let mut text = String::from(".. list-table::\n   :header-rows: 1\n\n");
    let header: Vec<String> = header.iter().map(|name| name.to_string()).collect();
    for line in std::iter::once(&header).chain(lines) {
        for (index, cell) in line.iter().enumerate() {
            let first = if index == 0 { "   * - " } else { "     - " };
            let _ = writeln!(text, "{}", wrap(cell, first, "       "));
        }
    }
    text
}

/// Text wrapped at 78 columns, the first line and the others indented.
fn wrap(text: &str, first: &str, rest: &str) -> String {
    let mut lines = Vec::new();
    let mut line = first.to_string();
    let mut empty = true;
    for word in text.split_whitespace() {
        if !empty && line.chars().count() + 1 + word.chars().count() > 78 {
            lines.push(line);
            line = rest.to_string();
            empty = true;
        }
        if !empty {
            line.push(' ');
        }
        line.push_str(word);
        empty = false;
    }
    lines.push(line);
    lines.join("\n")
}
