//! Shared by the bench-arithmetic tests: one ngspice run of a deck in its own folder.

use std::path::PathBuf;
use std::process::Command;

/// Writes the deck into target/test-runs/NAME, runs ngspice on it and returns what it
/// printed, standard output and error together.
#[allow(dead_code)]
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

/// Every value printed as 'name = number' under each name, in order. Lines whose name holds
/// a space, or whose value is no number, are skipped.
#[allow(dead_code)]
pub fn printed_figures(text: &str) -> std::collections::HashMap<String, Vec<f64>> {
    let mut figures: std::collections::HashMap<String, Vec<f64>> = std::collections::HashMap::new();
    for line in text.lines() {
        let Some((name, value)) = line.split_once('=') else { continue };
        let name = name.trim();
        if name.is_empty() || name.contains(' ') {
            continue;
        }
        if let Ok(value) = value.trim().parse::<f64>() {
            figures.entry(name.to_string()).or_default().push(value);
        }
    }
    figures
}
