use std::path::Path;
use std::process::Command;

/// Runs the command with `args` and returns its exit status and its output, stdout then stderr.
pub fn amitilekit(args: &[&str]) -> (i32, String) {
    let out = Command::new(env!("CARGO_BIN_EXE_amitilekit"))
        .args(args)
        .output()
        .unwrap();
    let text =
        String::from_utf8_lossy(&out.stdout).to_string() + &String::from_utf8_lossy(&out.stderr);
    (out.status.code().unwrap_or(-1), text)
}

/// A test input of `folder` under tests/cases.
pub fn case(folder: &str, name: &str) -> String {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases")
        .join(folder)
        .join(name)
        .display()
        .to_string()
}
