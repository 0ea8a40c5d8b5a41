//! Shared by the bench-arithmetic tests: one ngspice run of a deck in its own folder.

use std::path::PathBuf;
use std::process::Command;

/// Writes the deck into target/test-runs/NAME, runs ngspice on it and returns what it
/// printed, standard output and error together.
pub fn ngspice_output(name: &str, deck: &str) -> String {
    let folder = PathBuf::from("target/test-runs").join(name);
    std::fs::create_dir_all(&folder).unwrap();
    std::fs::write(folder.join("deck.sp"), deck).unwrap();
    let output = Command::new(std::env::var("NGSPICE").unwrap_or_else(|_| "ngspice".into()))
        .args(["-b", "deck.sp"])
        .current_dir(&folder)
        .output()
        .expect("ngspice runs");
    String::from_utf8_lossy(&output.stdout).to_string() + &String::from_utf8_lossy(&output.stderr)
}
