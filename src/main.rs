use std::path::PathBuf;
use std::process::ExitCode;

use amitilekit::catalogue;
use amitilekit::checks::centroid::{self, Axes, DeviceKind};
use amitilekit::layout::FlatLayout;

const USAGE: &str = "usage:
  amitilekit build [--catalogue FILE] [--out DIR] [CELL ...]
  amitilekit list [--catalogue FILE]
  amitilekit check centroid --gds FILE [--cell NAME] --match A,B [--dummies N] [--axes xy|x|y]";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    match run(&args) {
        Ok(code) => code,
        Err(message) => {
            eprintln!("amitilekit: {}", message);
            ExitCode::from(2)
        }
    }
}

/// Splits `--key value` options from plain arguments; every option takes a value.
fn options(
    args: &[String],
    known: &[&str],
) -> Result<(Vec<(String, String)>, Vec<String>), String> {
    let mut opts = Vec::new();
    let mut plain = Vec::new();
    let mut it = args.iter();
    while let Some(a) = it.next() {
        if let Some(key) = a.strip_prefix("--") {
            if !known.contains(&key) {
                return Err(format!("unknown option --{}\n{}", key, USAGE));
            }
            let value = it
                .next()
                .ok_or_else(|| format!("option --{} needs a value", key))?;
            opts.push((key.to_string(), value.clone()));
        } else {
            plain.push(a.clone());
        }
    }
    Ok((opts, plain))
}

fn get<'a>(opts: &'a [(String, String)], key: &str) -> Option<&'a str> {
    opts.iter()
        .rev()
        .find(|(k, _)| k == key)
        .map(|(_, v)| v.as_str())
}

fn run(args: &[String]) -> Result<ExitCode, String> {
    match args.first().map(|s| s.as_str()) {
        Some("build") => {
            let (opts, cells) = options(&args[1..], &["catalogue", "out"])?;
            let path = PathBuf::from(get(&opts, "catalogue").unwrap_or("cells.toml"));
            let out = PathBuf::from(get(&opts, "out").unwrap_or("build"));
            let mut entries = catalogue::load(&path).map_err(|e| e.to_string())?;
            if !cells.is_empty() {
                for c in &cells {
                    if !entries.iter().any(|e| &e.name == c) {
                        return Err(format!("cell {} is not in {}", c, path.display()));
                    }
                }
                entries.retain(|e| cells.contains(&e.name));
            }
            let written = catalogue::build(&entries, &out).map_err(|e| e.to_string())?;
            for w in written {
                println!("wrote {} and {}", w.gds.display(), w.spice.display());
            }
            Ok(ExitCode::SUCCESS)
        }
        Some("list") => {
            let (opts, _) = options(&args[1..], &["catalogue"])?;
            let path = PathBuf::from(get(&opts, "catalogue").unwrap_or("cells.toml"));
            for e in catalogue::load(&path).map_err(|e| e.to_string())? {
                println!("{}", e.name);
            }
            Ok(ExitCode::SUCCESS)
        }
        Some("check") if args.get(1).map(|s| s.as_str()) == Some("centroid") => {
            let (opts, rest) = options(&args[2..], &["gds", "cell", "match", "dummies", "axes"])?;
            if !rest.is_empty() {
                return Err(format!(
                    "unexpected arguments {}\n{}",
                    rest.join(" "),
                    USAGE
                ));
            }
            let gds = get(&opts, "gds").ok_or("--gds is required")?;
            let matched: Vec<&str> = get(&opts, "match")
                .ok_or("--match is required")?
                .split(',')
                .collect();
            let mut spec = centroid::Spec::new(DeviceKind::Hbt, &matched);
            if let Some(n) = get(&opts, "dummies") {
                spec.min_dummies = n
                    .parse()
                    .map_err(|_| format!("--dummies {} is not a count", n))?;
            }
            spec.axes = match get(&opts, "axes").unwrap_or("xy") {
                "xy" => Axes::Both,
                "x" => Axes::X,
                "y" => Axes::Y,
                other => return Err(format!("--axes {} is not xy, x or y", other)),
            };
            let flat = FlatLayout::read(&PathBuf::from(gds), get(&opts, "cell"))
                .map_err(|e| e.to_string())?;
            let report = centroid::check(&flat, &spec).map_err(|e| format!("{}: {}", gds, e))?;
            println!("centroid {}:", gds);
            println!("{}", report);
            Ok(if report.passed() {
                ExitCode::SUCCESS
            } else {
                ExitCode::from(1)
            })
        }
        _ => Err(USAGE.to_string()),
    }
}
