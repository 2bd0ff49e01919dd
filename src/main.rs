use std::path::PathBuf;
use std::process::ExitCode;

use amitilekit::blocks::vco;
use amitilekit::catalogue;
use amitilekit::checks::centroid::{self, Axes, DeviceKind};
use amitilekit::checks::guard_ring;
use amitilekit::layout::FlatLayout;
use amitilekit::layout::Library;

const USAGE: &str = "usage:
  amitilekit build [--catalogue FILE] [--out DIR] [CELL ...]
  amitilekit list [--catalogue FILE] [--block NAME] [--primitive NAME]
  amitilekit floorplan [--catalogue FILE] [--out DIR] [--tank CELL]
  amitilekit check centroid --gds FILE [--cell NAME] --match A,B [--dummies N] [--axes xy|x|y]
  amitilekit check centroid --all GDS_DIR [--catalogue FILE]
  amitilekit check guard-ring --gds FILE [--cell NAME]
  amitilekit check guard-ring --all GDS_DIR [--catalogue FILE]";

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

/// Options only; any plain argument is refused.
fn only_options(args: &[String], keys: &[&str]) -> Result<Vec<(String, String)>, String> {
    let (opts, rest) = options(args, keys)?;
    if !rest.is_empty() {
        return Err(format!(
            "unexpected arguments {}\n{}",
            rest.join(" "),
            USAGE
        ));
    }
    Ok(opts)
}

fn spec(matched: &[&str], dummies: usize, axes: &str) -> Result<centroid::Spec, String> {
    let mut spec = centroid::Spec::new(DeviceKind::Hbt, matched);
    spec.min_dummies = dummies;
    spec.axes = Axes::from_name(axes).ok_or_else(|| format!("axes {} is not xy, x or y", axes))?;
    Ok(spec)
}

fn get<'a>(opts: &'a [(String, String)], key: &str) -> Option<&'a str> {
    opts.iter()
        .rev()
        .find(|(k, _)| k == key)
        .map(|(_, v)| v.as_str())
}

/// Each catalogue cell's GDS in `dir`, with its entry.
fn catalogue_files(
    dir: &str,
    opts: &[(String, String)],
) -> Result<Vec<(PathBuf, catalogue::Entry)>, String> {
    let path = PathBuf::from(get(opts, "catalogue").unwrap_or("cells.toml"));
    let entries = catalogue::load(&path).map_err(|e| e.to_string())?;
    Ok(entries
        .into_iter()
        .map(|e| (PathBuf::from(dir).join(format!("{}.gds", e.name)), e))
        .collect())
}

/// Reads and flattens each file, prints what `check` reports on it and a summary line;
/// a file that cannot be read or checked counts as failed.
fn check_files<T>(
    name: &str,
    jobs: &[(PathBuf, Option<String>, T)],
    check: impl Fn(&FlatLayout, &T) -> Result<(String, bool), String>,
) -> ExitCode {
    let mut failed = 0;
    for (gds, cell, spec) in jobs {
        let outcome = FlatLayout::read(gds, cell.as_deref())
            .map_err(|e| e.to_string())
            .and_then(|flat| check(&flat, spec));
        match outcome {
            Ok((report, passed)) => {
                println!("{} {}:\n{}", name, gds.display(), report);
                if !passed {
                    failed += 1;
                }
            }
            Err(e) => {
                println!("{} {}:\nERROR {}", name, gds.display(), e);
                failed += 1;
            }
        }
    }
    println!(
        "{}: {} passed, {} failed",
        name,
        jobs.len() - failed,
        failed
    );
    if failed == 0 {
        ExitCode::SUCCESS
    } else {
        ExitCode::from(1)
    }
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
        Some("floorplan") => {
            let opts = only_options(&args[1..], &["catalogue", "out", "tank"])?;
            let path = PathBuf::from(get(&opts, "catalogue").unwrap_or("cells.toml"));
            let out = PathBuf::from(get(&opts, "out").unwrap_or("build"));
            let tank_name = get(&opts, "tank").unwrap_or("vco_tank");
            let entries = catalogue::load(&path).map_err(|e| e.to_string())?;
            let find = |name: &str| {
                entries
                    .iter()
                    .find(|e| e.name == name)
                    .ok_or_else(|| format!("cell {} is not in {}", name, path.display()))
            };
            let entry = find(tank_name)?;
            if entry.primitive != "vco_tank" {
                return Err(format!("cell {} is no vco_tank", tank_name));
            }
            let spec = catalogue::tank_spec(entry).map_err(|e| e.to_string())?;
            let tank = vco::tank(&spec).map_err(|e| format!("cell {}: {}", tank_name, e))?;
            let mut generated = Vec::new();
            for part in &vco::PARTS {
                if let vco::Part::Cell { name, .. } = part {
                    if !generated.iter().any(|(n, _)| n == name) {
                        let g = catalogue::generate(find(name)?).map_err(|e| e.to_string())?;
                        generated.push((*name, g.library));
                    }
                }
            }
            let cells: Vec<(&str, &Library)> = generated.iter().map(|(n, l)| (*n, l)).collect();
            let library =
                vco::floorplan("vco_floorplan", &tank, &cells).map_err(|e| e.to_string())?;
            let gds = out.join("gds").join("vco_floorplan.gds");
            let table = out.join("vco_floorplan").join("wires.csv");
            for dir in [gds.parent(), table.parent()].into_iter().flatten() {
                std::fs::create_dir_all(dir).map_err(|e| format!("{}: {}", dir.display(), e))?;
            }
            library
                .to_gds("vco_floorplan")
                .save(&gds)
                .map_err(|e| format!("cannot write {}: {:?}", gds.display(), e))?;
            let text = vco::wire_table(&tank.wires);
            std::fs::write(&table, &text).map_err(|e| format!("{}: {}", table.display(), e))?;
            print!("{}", text);
            println!("wrote {} and {}", gds.display(), table.display());
            Ok(ExitCode::SUCCESS)
        }
        Some("list") => {
            let (opts, _) = options(&args[1..], &["catalogue", "block", "primitive"])?;
            let path = PathBuf::from(get(&opts, "catalogue").unwrap_or("cells.toml"));
            let block = get(&opts, "block");
            let primitive = get(&opts, "primitive");
            for e in catalogue::load(&path).map_err(|e| e.to_string())? {
                if block.map_or(true, |b| b == e.block)
                    && primitive.map_or(true, |p| p == e.primitive)
                {
                    println!("{}", e.name);
                }
            }
            Ok(ExitCode::SUCCESS)
        }
        Some("check") if args.get(1).map(|s| s.as_str()) == Some("centroid") => {
            let opts = only_options(
                &args[2..],
                &[
                    "gds",
                    "cell",
                    "match",
                    "dummies",
                    "axes",
                    "catalogue",
                    "all",
                ],
            )?;
            let mut jobs = Vec::new();
            if let Some(dir) = get(&opts, "all") {
                for (gds, e) in catalogue_files(dir, &opts)? {
                    match e.centroid {
                        Some(spec) => jobs.push((gds, Some(e.name), spec)),
                        None => println!(
                            "centroid {}:\nnot checked: {} is a single device, not an array",
                            gds.display(),
                            e.name
                        ),
                    }
                }
            } else {
                let gds = PathBuf::from(get(&opts, "gds").ok_or("--gds or --all is required")?);
                let matched: Vec<&str> = get(&opts, "match")
                    .ok_or("--match is required")?
                    .split(',')
                    .collect();
                let dummies = match get(&opts, "dummies") {
                    Some(n) => n
                        .parse()
                        .map_err(|_| format!("--dummies {} is not a count", n))?,
                    None => 0,
                };
                let cell = get(&opts, "cell").map(str::to_string);
                jobs.push((
                    gds,
                    cell,
                    spec(&matched, dummies, get(&opts, "axes").unwrap_or("xy"))?,
                ));
            }
            Ok(check_files("centroid", &jobs, |flat, spec| {
                let report = centroid::check(flat, spec).map_err(|e| e.to_string())?;
                Ok((report.to_string(), report.passed()))
            }))
        }
        Some("check") if args.get(1).map(|s| s.as_str()) == Some("guard-ring") => {
            let opts = only_options(&args[2..], &["gds", "cell", "catalogue", "all"])?;
            let mut jobs = Vec::new();
            if let Some(dir) = get(&opts, "all") {
                for (gds, e) in catalogue_files(dir, &opts)? {
                    jobs.push((gds, Some(e.name), e.passive));
                }
            } else {
                let gds = PathBuf::from(get(&opts, "gds").ok_or("--gds or --all is required")?);
                jobs.push((gds, get(&opts, "cell").map(str::to_string), false));
            }
            Ok(check_files("guard_ring", &jobs, |flat, passive| {
                // a passive cell must hold no active device at all, which is checked, not assumed
                match (guard_ring::check(flat), *passive) {
                    (Err(e), true) if e.0 == guard_ring::NO_DEVICE => Ok((
                        "no active device, as the catalogue states for this passive cell\nPASS"
                            .to_string(),
                        true,
                    )),
                    (Ok(report), true) => Err(format!(
                        "the catalogue calls this cell passive, but it holds {} active devices",
                        report.devices
                    )),
                    (result, false) => {
                        let report = result.map_err(|e| e.to_string())?;
                        Ok((report.to_string(), report.passed()))
                    }
                    (Err(e), true) => Err(e.to_string()),
                }
            }))
        }
        _ => Err(USAGE.to_string()),
    }
}
