// ------------------------------------------------------------------------------
// main.rs                  trillage command-line tool
// ------------------------------------------------------------------------------

use std::path::PathBuf;
use std::process::ExitCode;

use trillage::catalogue::{catalogue, find, Generator};
use trillage::layout::{gds, lef};
use trillage::netlist;

const USAGE: &str = "usage: trillage build [--out FOLDER] [CELL ...]\n       trillage list";

fn build(cells: &[std::rc::Rc<dyn Generator>], out: &PathBuf) -> trillage::Result<()> {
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

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match args.first().map(String::as_str) {
        Some("list") => {
            for cell in catalogue() {
                println!("{}", cell.name());
            }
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
        _ => {
            eprintln!("{USAGE}");
            ExitCode::from(2)
        }
    }
}
