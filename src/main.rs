// ------------------------------------------------------------------------------
// main.rs                  trillage command-line tool
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::ExitCode;
use std::rc::Rc;

use clap::{Args, Parser, Subcommand};

use trillage::catalogue::{catalogue, find, Generator};
use trillage::devices::mos::MosType;
use trillage::netlist::{opamp, Form};
use trillage::size::{size, size_everywhere, worst, Corner, Request, Tables};
use trillage::check::rings;
use trillage::layout::{gds, lef};
use trillage::{datasheet, netlist, sweep};

#[derive(Parser)]
#[command(name = "trillage", about = "SKY130 analog layout primitives: views, checks and datasheets")]
struct Command {
    #[command(subcommand)]
    action: Action,
}

#[derive(Subcommand)]
enum Action {
    /// Write the GDS, LEF and netlister SPICE of catalogue cells
    Build {
        /// Folder that receives gds/, lef/ and netlister/
        #[arg(long, default_value = "build")]
        out:   PathBuf,
        /// Cells to write, every catalogue cell if none is named
        #[arg(value_parser = catalogue_cell)]
        cells: Vec<String>,
    },

    /// List the catalogue's cells
    List {
        /// Only the cells whose rings the ring check proves
        #[arg(long)]
        rings: bool,
        /// A sweep file whose cells follow the catalogue's
        #[arg(long)]
        sweep: Option<PathBuf>,
    },

    /// Run one of the project's own checks on written views
    Check {
        #[command(subcommand)]
        check: Check,
    },

    /// Write the views of every parameter set of a sweep file
    Sweep {
        /// The sweep file, one parameter set a line
        file:   PathBuf,
        /// Folder that receives gds/, lef/ and netlister/
        #[arg(long, default_value = "build")]
        out:    PathBuf,
        /// Write the sets' [[cell]] entries of the sign-off here, and no view
        #[arg(long, conflicts_with = "out")]
        config: Option<PathBuf>,
    },

    /// Write the primitives datasheet from a sign-off run
    Datasheet {
        /// The configuration that the run signed off
        #[arg(long, default_value = "signoff/primitives.toml")]
        config: PathBuf,
        /// The run's folder, which holds report.json and spec/values.csv
        #[arg(long, default_value = "build/signoff/primitives-xschem")]
        run:    PathBuf,
        /// The datasheet to write
        #[arg(long, default_value = "doc/primitives_datasheet.rst")]
        out:    PathBuf,
    },

    /// Size one device from the gm/ID tables at every corner, or at one
    Gmid(GmidAsk),

    /// Size the column amplifier from the gm/ID tables at every corner
    Size(SizeAsk),

    /// Write the amplifier and its bias from a sizes file, bias first
    Netlist {
        /// The sizes file that trillage size writes
        #[arg(long, default_value = "sizes/opamp.toml")]
        sizes: PathBuf,
        /// lvs, the kit's LVS form, or simulation, the form of its symbols
        #[arg(long, value_parser = form)]
        form:  Form,
        /// The SPICE file to write
        #[arg(long)]
        out:   PathBuf,
    },

    /// Print the hash of the sources that this binary was built from
    SourceHash,
}

#[derive(Subcommand)]
enum Check {
    /// Prove each device of catalogue or sweep cells inside its stated rings
    Rings {
        /// Written GDS files, each named after its cell
        #[arg(required = true)]
        files: Vec<PathBuf>,
        /// A sweep file whose parameter sets name further cells
        #[arg(long)]
        sweep: Option<PathBuf>,
    },
}

fn mos_type(name: &str) -> Result<MosType, String> {
    match name {
        "nfet" => Ok(MosType::Nfet),
        "pfet" => Ok(MosType::Pfet),
        _ => Err(format!("{name} is neither nfet nor pfet")),
    }
}

fn form(name: &str) -> Result<Form, String> {
    match name {
        "lvs" => Ok(Form::Lvs),
        "simulation" => Ok(Form::Simulation),
        _ => Err(format!("{name} is neither lvs nor simulation")),
    }
}

/// Accept only the name of a catalogue cell.
fn catalogue_cell(name: &str) -> Result<String, String> {
    match find(name) {
        Some(_) => Ok(name.to_string()),
        None => {
            let names: Vec<String> = catalogue().iter().map(|cell| cell.name().to_string()).collect();
            Err(format!("no cell {name} in the catalogue, which holds {}", names.join(", ")))
        }
    }
}

// ==== Actions =================================================================

fn build(cells: &[Rc<dyn Generator>], out: &Path) -> trillage::Result<()> {
    for cell in cells {
        let gds_path = out.join("gds").join(format!("{}.gds", cell.name()));
        let lef_path = out.join("lef").join(format!("{}.lef", cell.name()));
        let spice_path = out.join("netlister").join(format!("{}.spice", cell.name()));
        let layout = cell.layout()?;
        gds::write(&layout, &gds_path)?;
        lef::write(&layout, &lef_path)?;
        netlist::write(&cell.netlist()?, &spice_path)?;
        println!("wrote {}, {} and {}", gds_path.display(), lef_path.display(), spice_path.display());
    }
    Ok(())
}

/// The ring check of one GDS file, whose name gives the cell.
fn check_rings(path: &Path, cells: &[Rc<dyn Generator>]) -> trillage::Result<bool> {
    let cell = path
        .file_stem()
        .and_then(|s| s.to_str())
        .ok_or_else(|| trillage::Error::Io(format!("{} names no cell", path.display())))?;
    let generator = cells
        .iter()
        .find(|generator| generator.name() == cell)
        .ok_or_else(|| trillage::Error::Parameter(format!("no cell {cell} in the catalogue or the sweep")))?;
    let stated = generator.rings()?;
    if stated.is_empty() {
        return Err(trillage::Error::Parameter(format!("the catalogue checks no ring of {cell}")));
    }
    let shapes = rings::read(path, cell)?;
    let closure = rings::prove(&shapes, stated.len(), cell)?;
    let placement = rings::prove_stated(&shapes, &generator.layout()?.flat_marks(), &stated, cell)?;
    let lines: Vec<String> = closure
        .iter()
        .map(ToString::to_string)
        .chain(placement.iter().map(ToString::to_string))
        .collect();
    for line in lines.iter().flat_map(|text| text.lines()) {
        println!("{cell}: {line}");
    }
    if lines.is_empty() {
        let described: Vec<String> = stated
            .iter()
            .map(|ring| {
                let count = ring.devices.len();
                let plural = if count == 1 { "" } else { "s" };
                format!("{} ring ({}) round {count} device{plural}", ring.name, rings::kind_noun(ring.kind))
            })
            .collect();
        println!("{cell}: closed, {}", described.join(", "));
    }
    Ok(lines.is_empty())
}

fn check_all_rings(files: &[PathBuf], sweep_file: Option<&Path>) -> ExitCode {
    let cells = match known_cells(sweep_file) {
        Ok(cells) => cells,
        Err(error) => {
            eprintln!("trillage: ring check: {error}");
            return ExitCode::FAILURE;
        }
    };
    let mut open = 0;
    for file in files {
        match check_rings(file, &cells) {
            Ok(true) => {}
            Ok(false) => open += 1,
            Err(error) => {
                eprintln!("trillage: ring check: {error}");
                open += 1;
            }
        }
    }
    if open > 0 {
        eprintln!("trillage: ring check failed on {open} of {} cells", files.len());
        return ExitCode::FAILURE;
    }
    println!("ring check passed on {} cells", files.len());
    ExitCode::SUCCESS
}

/// The sets of a sweep file. Their views go beside the catalogue's, so a set
/// with a catalogue cell's name is refused before anything is written.
fn sweep_cases(file: &Path) -> trillage::Result<Vec<sweep::SweepCase>> {
    let cases = sweep::read(file)?;
    if let Some(case) = cases.iter().find(|case| find(&case.name).is_some()) {
        return Err(trillage::Error::Parameter(format!(
            "{}: set {} has the name of a catalogue cell",
            file.display(),
            case.name
        )));
    }
    Ok(cases)
}

fn sweep_cells(file: &Path) -> trillage::Result<Vec<Rc<dyn Generator>>> {
    let mut cells: Vec<Rc<dyn Generator>> = Vec::new();
    for case in sweep_cases(file)? {
        cells.push(case.generator()?);
    }
    Ok(cells)
}

/// The catalogue's cells, followed by those of a sweep file where one is given.
fn known_cells(sweep_file: Option<&Path>) -> trillage::Result<Vec<Rc<dyn Generator>>> {
    let mut cells = catalogue();
    if let Some(file) = sweep_file {
        cells.extend(sweep_cells(file)?);
    }
    Ok(cells)
}

fn write_sweep_config(file: &Path, config: &Path) -> trillage::Result<()> {
    let text = sweep::configuration(&sweep_cases(file)?, &file.display().to_string(), &config.display().to_string());
    netlist::write_text(&text, config)?;
    println!("wrote {}", config.display());
    Ok(())
}

fn write_datasheet(config: &Path, run: &Path, out: &Path) -> trillage::Result<()> {
    let text = datasheet::write(config, &run.join("spec").join("values.csv"), &run.join("report.json"))?;
    std::fs::write(out, text).map_err(|error| trillage::Error::Io(format!("cannot write {}: {error}", out.display())))?;
    println!("wrote {}", out.display());
    Ok(())
}

fn write_opamp(sizes: &Path, form: Form, out: &Path) -> trillage::Result<()> {
    let text = opamp::spice(&opamp::read(sizes)?, form)?;
    netlist::write_text(&text, out)?;
    println!("wrote {}", out.display());
    Ok(())
}

#[derive(Args)]
struct GmidAsk {
    /// nfet or pfet
    #[arg(long = "type", value_parser = mos_type)]
    mos:        MosType,
    /// gm/ID in 1/V
    #[arg(long)]
    gm_id:      f64,
    /// Gate length in um
    #[arg(long)]
    length:     f64,
    /// Drain current in uA
    #[arg(long)]
    current_ua: f64,
    /// |VDS| in V, one of the swept 0.9 and 0.2
    #[arg(long, default_value_t = 0.9)]
    vds:        f64,
    /// One corner, PROCESS/TEMP as tt/27 or ff/-40
    #[arg(long)]
    at:         Option<Corner>,
    /// Folder of the tables that make gmid writes
    #[arg(long, default_value = "build/gmid")]
    tables:     PathBuf,
}

fn gmid(ask: GmidAsk) -> trillage::Result<()> {
    let tables = Tables::load(&ask.tables)?;
    let request = Request {
        mos:     ask.mos,
        gm_id:   ask.gm_id,
        length:  (ask.length * 1000.0).round() as i64,
        current: ask.current_ua * 1e-6,
        vds:     (ask.vds * 1000.0).round() as i64,
    };
    let devices = match &ask.at {
        Some(corner) => vec![size(&tables, &request, corner)?],
        None => size_everywhere(&tables, &request)?,
    };

    println!(
        "{}, gm/ID = {} /V, L = {} um, {} uA, |VDS| = {} V, from {}",
        ask.mos.short_name(),
        ask.gm_id,
        ask.length,
        ask.current_ua,
        ask.vds,
        ask.tables.display()
    );
    println!("{:<10} {:>8} {:>4} {:>7} {:>9} {:>8} {:>9} {:>8}", "corner", "W um", "m", "VGS V", "gm uS", "gm/gds", "fT MHz", "Vdsat V");
    for device in &devices {
        println!(
            "{:<10} {:>8.3} {:>4} {:>7.3} {:>9.3} {:>8.1} {:>9.1} {:>8.3}{}",
            device.corner.to_string(),
            device.width as f64 / 1000.0,
            device.fingers,
            device.vgs,
            device.gm * 1e6,
            device.gm_gds(),
            device.ft / 1e6,
            device.vdsat,
            if device.below_tables { "  finger under the tables' 1 um" } else { "" }
        );
    }
    if let Some(worst) = worst(&devices, request.vds) {
        println!("most fingers: {} at {}", worst.fingers.0, worst.fingers.1);
        println!("least saturation margin at |VDS| = {} V: {:.3} V at {}", ask.vds, worst.margin.0, worst.margin.1);
    }
    Ok(())
}

#[derive(Args)]
struct SizeAsk {
    /// Folder of the tables that make gmid writes
    #[arg(long, default_value = "build/gmid")]
    tables:        PathBuf,
    /// The specification whose corners the sizing holds
    #[arg(long, default_value = "signoff/opamp_full.limits.toml")]
    limits:        PathBuf,
    /// The sizes file to write
    #[arg(long, default_value = "sizes/opamp.toml")]
    sizes:         PathBuf,
    /// The report to write
    #[arg(long, default_value = "doc/opamp_sizing.rst")]
    report:        PathBuf,
    /// Simulated figures that make opamp-check recorded, to compare
    #[arg(long)]
    second_source: Option<PathBuf>,
    /// The start-up runs that make opamp-release recorded, to judge
    #[arg(long)]
    release:       Option<PathBuf>,
}

fn size_amplifier(ask: SizeAsk) -> trillage::Result<()> {
    use trillage::size::{compare, corners, report, search};

    let tables = Tables::load(&ask.tables)?;
    let corners = corners::read_corners(&ask.limits)?;
    let second = ask.second_source.as_deref().map(report::read_second_source).transpose()?;
    let release = ask.release.as_deref().map(report::read_release).transpose()?;
    let best = search::search(&tables, &corners)?;

    let write = |path: &Path, text: String| -> trillage::Result<()> {
        if let Some(folder) = path.parent().filter(|folder| !folder.as_os_str().is_empty()) {
            std::fs::create_dir_all(folder)?;
        }
        std::fs::write(path, text).map_err(|error| trillage::Error::Io(format!("cannot write {}: {error}", path.display())))
    };
    write(&ask.sizes, report::sizes_toml(&best))?;
    write(&ask.report, report::report(&tables, &best, &corners, second.as_ref(), release.as_ref()))?;

    for least in &best.least {
        println!(
            "{:<16} {:<28} {:>10.3} {:<4} {:>+7.1} %  {}, {} V",
            least.target.row,
            least.target.about,
            least.value,
            least.target.unit,
            least.margin * 100.0,
            least.corner,
            least.input
        );
    }
    let missed = best.missed();
    match missed.is_empty() {
        true => println!("every sizing target met"),
        false => println!("{} sizing targets missed", missed.len()),
    }
    if let Some(second) = &second {
        let compared = compare::compare(&tables, &corners, &best, second)?;
        let (offset, figures): (Vec<_>, Vec<_>) = compared.iter().partition(|row| row.figure == compare::OFFSET);
        let differ = figures.iter().filter(|row| !row.agrees()).count();
        let (errors, largest) = compare::node_errors(&best, second)?;
        let outside = errors.iter().filter(|error| !compare::node_agrees(error)).count();
        println!(
            "second sources: {differ} of {} figures and {outside} of {} nodes differ, largest node error {:+.1} mV",
            figures.len(),
            errors.len(),
            largest.error() * 1e3
        );
        for row in figures.iter().filter(|row| !row.agrees()) {
            println!(
                "differs: {} at {}, {:.1} V, predicted {:.3} and simulated {:.3} {}",
                row.figure, row.corner, row.input, row.predicted, row.simulated, row.unit
            );
        }
        for row in offset {
            println!(
                "offset sigma: {:.3} mV predicted, {:.3} mV over {} samples, {}",
                row.predicted,
                row.simulated,
                second.samples,
                if row.agrees() { "agrees" } else { "differs" }
            );
        }
    }
    println!("wrote {} and {}", ask.sizes.display(), ask.report.display());

    // The release is judged on the record's runs, after the report is
    // written so that its section 9 can be read.
    if let Some(release) = &release {
        let names: Vec<String> = corners.iter().map(|corner| corner.name.clone()).collect();
        let refusals = compare::release_refusals(release, &names, search::LEAST_BIAS_UA);
        if !refusals.is_empty() {
            return Err(trillage::Error::Parameter(format!("the start-up does not let go: {}", refusals.join("; "))));
        }
        println!("start-up released at {} runs", release.runs.len());
    }
    Ok(())
}

fn outcome(result: trillage::Result<()>) -> ExitCode {
    match result {
        Ok(()) => ExitCode::SUCCESS,
        Err(error) => {
            eprintln!("trillage: {error}");
            ExitCode::FAILURE
        }
    }
}

fn main() -> ExitCode {
    match Command::parse().action {
        Action::Build { out, cells } => {
            let cells = match cells.is_empty() {
                true => catalogue(),
                false => cells.iter().filter_map(|name| find(name)).collect(),
            };
            outcome(build(&cells, &out))
        }
        Action::List { rings, sweep } => {
            let cells = match known_cells(sweep.as_deref()) {
                Ok(cells) => cells,
                Err(error) => {
                    eprintln!("trillage: {error}");
                    return ExitCode::FAILURE;
                }
            };
            for cell in cells {
                match cell.rings() {
                    Ok(stated) if rings && stated.is_empty() => {}
                    Ok(_) => println!("{}", cell.name()),
                    Err(error) => {
                        eprintln!("trillage: {}: {error}", cell.name());
                        return ExitCode::FAILURE;
                    }
                }
            }
            ExitCode::SUCCESS
        }
        Action::Check { check: Check::Rings { files, sweep } } => check_all_rings(&files, sweep.as_deref()),
        Action::Sweep { file, out, config } => match config {
            Some(config) => outcome(write_sweep_config(&file, &config)),
            None => outcome(sweep_cells(&file).and_then(|cells| build(&cells, &out))),
        },
        Action::Datasheet { config, run, out } => outcome(write_datasheet(&config, &run, &out)),
        Action::Gmid(ask) => outcome(gmid(ask)),
        Action::Size(ask) => outcome(size_amplifier(ask)),
        Action::Netlist { sizes, form, out } => outcome(write_opamp(&sizes, form, &out)),
        Action::SourceHash => {
            println!("{}", env!("TRILLAGE_SOURCE_HASH"));
            ExitCode::SUCCESS
        }
    }
}
