// ------------------------------------------------------------------------------
// main.rs                  trillage command-line tool
// ------------------------------------------------------------------------------

use std::path::{Path, PathBuf};
use std::process::ExitCode;

use trillage::catalogue::{catalogue, find, Generator};
use trillage::check::rings;
use trillage::layout::{gds, lef};
use trillage::netlist;
use trillage::sweep;

const USAGE: &str = "usage: trillage build [--out FOLDER] [CELL ...]
       trillage list [--rings]
       trillage check rings build/gds/CELL.gds ...
       trillage sweep FILE [--out FOLDER]
       trillage source-hash";

fn build(cells: &[std::rc::Rc<dyn Generator>], out: &Path) -> trillage::Result<()> {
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

/// The ring check of one GDS file, whose name gives the catalogue cell.
fn check_rings(path: &Path) -> trillage::Result<bool> {
    let cell = path
        .file_stem()
        .and_then(|s| s.to_str())
        .ok_or_else(|| trillage::Error::Io(format!("{} names no cell", path.display())))?;
    let generator =
        find(cell).ok_or_else(|| trillage::Error::Parameter(format!("no cell {cell} in the catalogue")))?;
    if generator.rings() == 0 {
        return Err(trillage::Error::Parameter(format!("the catalogue checks no ring of {cell}")));
    }
    let shapes = rings::read(path, cell)?;
    let findings = rings::prove(&shapes, generator.rings(), cell)?;
    for finding in &findings {
        for line in finding.to_string().lines() {
            println!("{cell}: {line}");
        }
    }
    if findings.is_empty() {
        let closed = match generator.rings() {
            1 => "one ring".to_string(),
            count => format!("{count} rings"),
        };
        let guarded: Vec<String> = rings::Guarded::ALL
            .iter()
            .map(|kind| (kind, shapes.of(*kind).len()))
            .filter(|(_, count)| *count > 0)
            .map(|(kind, count)| format!("{count} {} shape{}", kind.noun(), if count == 1 { "" } else { "s" }))
            .collect();
        println!("{cell}: {closed} closed around {}", guarded.join(" and "));
    }
    Ok(findings.is_empty())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match args.first().map(String::as_str) {
        Some("list") => {
            let only_ringed = match &args[1..] {
                [] => false,
                [flag] if flag == "--rings" => true,
                _ => {
                    eprintln!("{USAGE}");
                    return ExitCode::from(2);
                }
            };
            for cell in catalogue() {
                if !only_ringed || cell.rings() > 0 {
                    println!("{}", cell.name());
                }
            }
            ExitCode::SUCCESS
        }
        Some("check") => {
            let files = match &args[1..] {
                [what, files @ ..] if what == "rings" && !files.is_empty() => files,
                _ => {
                    eprintln!("{USAGE}");
                    return ExitCode::from(2);
                }
            };
            let mut open = 0;
            for file in files {
                match check_rings(Path::new(file)) {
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
        Some("build") => {
            let mut out = PathBuf::from("build");
            let mut names = Vec::new();
            let mut rest = args[1..].iter();
            while let Some(arg) = rest.next() {
                match arg.as_str() {
                    "--out" => match rest.next() {
                        Some(folder) => out = PathBuf::from(folder),
                        None => {
                            eprintln!("{USAGE}");
                            return ExitCode::from(2);
                        }
                    },
                    name => names.push(name.to_string()),
                }
            }
            let mut cells = Vec::new();
            if names.is_empty() {
                cells = catalogue();
            }
            for name in &names {
                match find(name) {
                    Some(cell) => cells.push(cell),
                    None => {
                        eprintln!("trillage: no cell {name} in the catalogue");
                        return ExitCode::FAILURE;
                    }
                }
            }
            match build(&cells, &out) {
                Ok(()) => ExitCode::SUCCESS,
                Err(error) => {
                    eprintln!("trillage: {error}");
                    ExitCode::FAILURE
                }
            }
        }
        Some("sweep") => {
            let (file, out) = match &args[1..] {
                [file] => (file, PathBuf::from("build/sweep")),
                [file, flag, folder] if flag == "--out" => (file, PathBuf::from(folder)),
                _ => {
                    eprintln!("{USAGE}");
                    return ExitCode::from(2);
                }
            };
            let cells = sweep::read(Path::new(file)).and_then(|cases| {
                cases
                    .iter()
                    .map(|case| case.cell().map(|cell| std::rc::Rc::new(cell) as std::rc::Rc<dyn Generator>))
                    .collect::<trillage::Result<Vec<_>>>()
            });
            match cells.and_then(|cells| build(&cells, &out)) {
                Ok(()) => ExitCode::SUCCESS,
                Err(error) => {
                    eprintln!("trillage: {error}");
                    ExitCode::FAILURE
                }
            }
        }
        Some("source-hash") if args.len() == 1 => {
            println!("{}", env!("TRILLAGE_SOURCE_HASH"));
            ExitCode::SUCCESS
        }
        _ => {
            eprintln!("{USAGE}");
            ExitCode::from(2)
        }
    }
}
