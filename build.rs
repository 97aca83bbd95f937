// ------------------------------------------------------------------------------
// build.rs                 Source hash for the trillage binary
// ------------------------------------------------------------------------------

use std::path::Path;
use std::process::Command;

// The paths that tools/source-hash reads. Cargo scans a folder whole.
const SOURCES: [&str; 5] = ["build.rs", "Cargo.toml", "Cargo.lock", "tools/source-hash", "src"];

fn main() {
    let root = std::env::var("CARGO_MANIFEST_DIR").expect("Cargo sets CARGO_MANIFEST_DIR");
    let script = Path::new(&root).join("tools/source-hash");
    let output = Command::new(&script)
        .output()
        .unwrap_or_else(|error| panic!("cannot run {}: {error}", script.display()));
    if !output.status.success() {
        panic!("{} failed: {}", script.display(), String::from_utf8_lossy(&output.stderr));
    }

    let hash = String::from_utf8_lossy(&output.stdout).trim_end().to_string();
    if hash.len() != 64 || !hash.bytes().all(|byte| matches!(byte, b'0'..=b'9' | b'a'..=b'f')) {
        panic!("{} printed no hash: {hash:?}", script.display());
    }

    println!("cargo:rustc-env=TRILLAGE_SOURCE_HASH={hash}");
    for path in SOURCES {
        println!("cargo:rerun-if-changed={path}");
    }
}
