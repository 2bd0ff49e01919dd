use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};

use toml::Value;

use crate::blocks::vco;
use crate::checks::centroid::{self, Axes, DeviceKind};
use crate::devices::mos::{Finger, Polarity};
use crate::devices::ParamError;
use crate::netlist::spice_file;
use crate::primitives::rppd_string::Connection;
use crate::primitives::{
    cap_array, cc_pair, current_mirror, inductor_loop, interdigitated_pair, mos_switch, npn_quad,
    rppd_string, switched_capacitor, varactor, Generated,
};

/// One entry of the cell catalogue: a cell name, its generator and that generator's parameters.
#[derive(Clone, Debug)]
pub struct Entry {
    pub name: String,
    /// the block whose merged GDS holds the cell
    pub block: String,
    pub primitive: String,
    pub params: toml::Table,
    /// what the centroid test holds the generated array to; none for a single device that is no array
    pub centroid: Option<centroid::Spec>,
    /// a cell without any active device, which the guard-ring check then expects
    pub passive: bool,
}

/// The centroid test's unit kind for a primitive.
fn device_kind(primitive: &str) -> DeviceKind {
    match primitive {
        "npn_quad" => DeviceKind::Hbt,
        "rppd_string" => DeviceKind::Res,
        "switched_capacitor" | "cap_array" => DeviceKind::Cap,
        _ => DeviceKind::Mos,
    }
}

fn centroid_entry(
    cell: &str,
    kind: DeviceKind,
    value: Option<&Value>,
) -> Result<centroid::Spec, BuildError> {
    let bad = |m: String| BuildError::Catalogue(format!("cell {}: centroid {}", cell, m));
    let table = value
        .and_then(|v| v.as_table())
        .ok_or_else(|| bad("table is missing".into()))?;
    for key in table.keys() {
        if !["matched", "dummies", "axes"].contains(&key.as_str()) {
            return Err(bad(format!("has an unknown key {}", key)));
        }
    }
    let matched: Vec<String> = table
        .get("matched")
        .and_then(|v| v.as_array())
        .ok_or_else(|| bad("needs matched, a list of device labels".into()))?
        .iter()
        .map(|v| v.as_str().map(str::to_string))
        .collect::<Option<_>>()
        .ok_or_else(|| bad("matched must hold strings".into()))?;
    if matched.is_empty() {
        return Err(bad("matched must name at least one device".into()));
    }
    let dummies = match table.get("dummies") {
        Some(Value::Integer(n)) if *n >= 0 => *n as usize,
        _ => return Err(bad("needs dummies, a count".into())),
    };
    let axes = match table.get("axes") {
        None => Axes::Both,
        Some(Value::String(a)) => {
            Axes::from_name(a).ok_or_else(|| bad(format!("axes {} is not xy, x or y", a)))?
        }
        Some(v) => return Err(bad(format!("axes {} is not xy, x or y", v))),
    };
    let names: Vec<&str> = matched.iter().map(String::as_str).collect();
    let mut spec = centroid::Spec::new(kind, &names);
    spec.min_dummies = dummies;
    spec.axes = axes;
    Ok(spec)
}

#[derive(Debug)]
pub enum BuildError {
    Catalogue(String),
    Param { cell: String, error: ParamError },
    Io(String),
}

impl std::fmt::Display for BuildError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        match self {
            BuildError::Catalogue(m) => write!(f, "catalogue: {}", m),
            BuildError::Param { cell, error } => write!(f, "cell {}: {}", cell, error),
            BuildError::Io(m) => write!(f, "{}", m),
        }
    }
}

impl std::error::Error for BuildError {}

pub fn parse(text: &str) -> Result<Vec<Entry>, BuildError> {
    let doc: toml::Table = text
        .parse()
        .map_err(|e| BuildError::Catalogue(format!("{}", e)))?;
    for key in doc.keys() {
        if key != "cell" {
            return Err(BuildError::Catalogue(format!("unknown key {}", key)));
        }
    }
    let cells = doc
        .get("cell")
        .and_then(|v| v.as_array())
        .ok_or_else(|| BuildError::Catalogue("no [[cell]] entries".into()))?;
    let mut names = BTreeSet::new();
    let mut entries = Vec::new();
    for (i, cell) in cells.iter().enumerate() {
        let table = cell
            .as_table()
            .ok_or_else(|| BuildError::Catalogue(format!("entry {} is not a table", i + 1)))?;
        let text_of = |key: &str| -> Result<String, BuildError> {
            match table.get(key) {
                Some(Value::String(s)) if !s.is_empty() => Ok(s.clone()),
                Some(_) => Err(BuildError::Catalogue(format!(
                    "entry {}: {} must be a non-empty string",
                    i + 1,
                    key
                ))),
                None => Err(BuildError::Catalogue(format!(
                    "entry {}: missing {}",
                    i + 1,
                    key
                ))),
            }
        };
        let name = text_of("name")?;
        if !name.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
            return Err(BuildError::Catalogue(format!(
                "cell name {} may hold only letters, digits and _",
                name
            )));
        }
        if !names.insert(name.clone()) {
            return Err(BuildError::Catalogue(format!(
                "cell {} is listed twice",
                name
            )));
        }
        let primitive = text_of("primitive")?;
        let block = text_of("block")?;
        let mut params = table.clone();
        let passive = match table.get("passive") {
            None => false,
            Some(Value::Boolean(b)) => *b,
            Some(v) => {
                return Err(BuildError::Catalogue(format!(
                    "cell {}: passive must be true or false, got {}",
                    name, v
                )))
            }
        };
        for key in ["name", "primitive", "block", "centroid", "passive"] {
            params.remove(key);
        }
        // inductor loops match nothing
        let unmatched = ["inductor_loop", "vco_tank"].contains(&primitive.as_str());
        let centroid = if unmatched && !table.contains_key("centroid") {
            None
        } else {
            Some(centroid_entry(
                &name,
                device_kind(&primitive),
                table.get("centroid"),
            )?)
        };
        entries.push(Entry {
            name,
            block,
            primitive,
            params,
            centroid,
            passive,
        });
    }
    Ok(entries)
}

pub fn load(path: &Path) -> Result<Vec<Entry>, BuildError> {
    let text = fs::read_to_string(path)
        .map_err(|e| BuildError::Io(format!("cannot read {}: {}", path.display(), e)))?;
    parse(&text)
}

/// Reads the listed parameters of an entry, refusing any that the generator does not take.
struct Params<'a> {
    entry: &'a Entry,
    taken: BTreeSet<&'static str>,
}

impl<'a> Params<'a> {
    fn new(entry: &'a Entry) -> Self {
        Params {
            entry,
            taken: BTreeSet::new(),
        }
    }

    fn error(&self, param: &str, reason: String) -> BuildError {
        BuildError::Param {
            cell: self.entry.name.clone(),
            error: ParamError::new(param, reason),
        }
    }

    fn uint(&mut self, key: &'static str) -> Result<u32, BuildError> {
        self.taken.insert(key);
        match self.entry.params.get(key) {
            None => Err(self.error(key, "missing".into())),
            Some(Value::Integer(v)) if *v >= 0 && *v <= u32::MAX as i64 => Ok(*v as u32),
            Some(v) => Err(self.error(key, format!("must be a whole number, got {}", v))),
        }
    }

    fn count(&mut self, key: &'static str) -> Result<usize, BuildError> {
        let v = self.uint(key)?;
        Ok(v as usize)
    }

    /// a length given in um, returned in nm; it must fall on the 1 nm grid
    fn length(&mut self, key: &'static str) -> Result<i64, BuildError> {
        self.taken.insert(key);
        let um = match self.entry.params.get(key) {
            None => return Err(self.error(key, "missing".into())),
            Some(Value::Float(v)) => *v,
            Some(Value::Integer(v)) => *v as f64,
            Some(v) => return Err(self.error(key, format!("must be a length in um, got {}", v))),
        };
        let nm = (um * 1000.0).round();
        if !um.is_finite() || (um * 1000.0 - nm).abs() > 1e-6 || nm <= 0.0 {
            return Err(self.error(key, format!("{} um is not a whole number of nm", um)));
        }
        Ok(nm as i64)
    }

    /// a count that may be left out
    fn optional_count(&mut self, key: &'static str) -> Result<Option<usize>, BuildError> {
        if self.entry.params.contains_key(key) {
            self.count(key).map(Some)
        } else {
            Ok(None)
        }
    }

    /// a length in um that may be left out, in nm
    fn optional_length(&mut self, key: &'static str) -> Result<Option<i64>, BuildError> {
        if self.entry.params.contains_key(key) {
            self.length(key).map(Some)
        } else {
            Ok(None)
        }
    }

    fn polarity(&mut self) -> Result<Polarity, BuildError> {
        self.taken.insert("polarity");
        match self.entry.params.get("polarity") {
            None => Err(self.error("polarity", "missing".into())),
            Some(Value::String(p)) => Polarity::from_name(p)
                .ok_or_else(|| self.error("polarity", format!("must be nmos or pmos, got {}", p))),
            Some(v) => Err(self.error("polarity", format!("must be nmos or pmos, got {}", v))),
        }
    }

    /// polarity, finger width and gate length of a MOS primitive
    fn mos(&mut self) -> Result<(Polarity, Finger), BuildError> {
        let polarity = self.polarity()?;
        Ok((polarity, self.finger()?))
    }

    /// finger width and gate length of a MOS device
    fn finger(&mut self) -> Result<Finger, BuildError> {
        let w = self.length("w_um")?;
        let l = self.length("l_um")?;
        let finger = Finger::new(w, l).map_err(|e| BuildError::Param {
            cell: self.entry.name.clone(),
            error: e,
        })?;
        Ok(finger)
    }

    /// a list of net names
    fn names(&mut self, key: &'static str) -> Result<Vec<&'a str>, BuildError> {
        self.taken.insert(key);
        match self.entry.params.get(key) {
            Some(Value::Array(list)) => list.iter().map(|v| v.as_str()).collect::<Option<_>>(),
            _ => None,
        }
        .ok_or_else(|| self.error(key, "must be a list of net names".into()))
    }

    fn finish(self) -> Result<(), BuildError> {
        for key in self.entry.params.keys() {
            if !self.taken.contains(key.as_str()) {
                return Err(self.error(
                    key,
                    format!("is not a parameter of {}", self.entry.primitive),
                ));
            }
        }
        Ok(())
    }
}

/// The tank floorplan's sizes from its catalogue entry.
pub fn tank_spec(entry: &Entry) -> Result<vco::TankSpec, BuildError> {
    let mut p = Params::new(entry);
    let s = p.length("s_um")?;
    let keep_out = p.length("keep_out_um")?;
    let inner = vco::LoopSize {
        w: p.length("inner_w_um")?,
        s,
        d: p.length("inner_d_um")?,
        keep_out,
    };
    let outer = vco::LoopSize {
        w: p.length("outer_w_um")?,
        s,
        d: p.length("outer_d_um")?,
        keep_out,
    };
    let spec = vco::TankSpec {
        name: entry.name.clone(),
        inner,
        outer,
        inner_wire: p.length("inner_wire_um")?,
        outer_wire: p.length("outer_wire_um")?,
        core_half_width: p.length("core_width_um")? / 2,
        core_half_height: p.length("core_height_um")? / 2,
        channel: p.length("channel_um")?,
    };
    p.finish()?;
    Ok(spec)
}

pub fn generate(entry: &Entry) -> Result<Generated, BuildError> {
    let wrap = |error: ParamError| BuildError::Param {
        cell: entry.name.clone(),
        error,
    };
    match entry.primitive.as_str() {
        "npn_quad" => {
            let mut p = Params::new(entry);
            let unit_nx = p.uint("unit_nx")?;
            let cores = p.optional_count("cores")?.unwrap_or(1);
            p.finish()?;
            npn_quad::generate(&entry.name, unit_nx, cores).map_err(wrap)
        }
        "cc_pair" => {
            let mut p = Params::new(entry);
            let (polarity, finger) = p.mos()?;
            let units = p.count("units")?;
            let rows = p.count("rows")?;
            p.finish()?;
            cc_pair::generate(&entry.name, polarity, finger, units, rows).map_err(wrap)
        }
        "interdigitated_pair" => {
            let mut p = Params::new(entry);
            let (polarity, finger) = p.mos()?;
            let units = p.count("units")?;
            p.finish()?;
            interdigitated_pair::generate(&entry.name, polarity, finger, units).map_err(wrap)
        }
        "current_mirror" => {
            let mut p = Params::new(entry);
            let (polarity, finger) = p.mos()?;
            let reference = p.count("reference_units")?;
            let ratio = p.count("ratio")?;
            let rows = p.count("rows")?;
            p.finish()?;
            current_mirror::generate(&entry.name, polarity, finger, reference, ratio, rows)
                .map_err(wrap)
        }
        "mos_switch" => {
            let mut p = Params::new(entry);
            let (polarity, finger) = p.mos()?;
            let units = p.count("units")?;
            p.finish()?;
            mos_switch::generate(&entry.name, polarity, finger, units).map_err(wrap)
        }
        "rppd_string" => {
            let mut p = Params::new(entry);
            let w = p.length("w_um")?;
            let l = p.length("l_um")?;
            let segments = p.count("segments")?;
            p.taken.insert("connection");
            let connection = match entry.params.get("connection") {
                Some(Value::String(c)) => Connection::from_name(c),
                _ => None,
            }
            .ok_or_else(|| p.error("connection", "must be series or parallel".into()))?;
            p.finish()?;
            rppd_string::generate(&entry.name, w, l, segments, connection).map_err(wrap)
        }
        "cap_array" => {
            let mut p = Params::new(entry);
            let bits = p.names("bits")?;
            p.taken.insert("common");
            let common = match entry.params.get("common") {
                Some(Value::String(c)) => Some(c.as_str()),
                _ => None,
            }
            .ok_or_else(|| p.error("common", "must name the bottom-plate net".into()))?;
            let lsb_units = p.count("lsb_units")?;
            let rows = p.count("rows")?;
            let plate = p.length("plate_um")?;
            p.finish()?;
            cap_array::generate(&cap_array::Spec {
                name: &entry.name,
                bits,
                common,
                lsb_units,
                rows,
                plate,
            })
            .map_err(wrap)
        }
        "switched_capacitor" => {
            let mut p = Params::new(entry);
            let bits = p.names("bits")?;
            let lsb_units = p.count("lsb_units")?;
            let rows = p.count("rows")?;
            let plate = p.length("plate_um")?;
            let switch = p.finger()?;
            let switch_units = p.count("switch_units")?;
            let switch_rows = p.optional_count("switch_rows")?.unwrap_or(1);
            let bias_segments = p.count("bias_segments")?;
            let bias_length = p.optional_length("bias_length_um")?;
            p.taken.insert("dummies");
            let dummies = match entry.params.get("dummies") {
                None => Some(switched_capacitor::Dummies::Ring),
                Some(Value::String(d)) => switched_capacitor::Dummies::from_name(d),
                Some(_) => None,
            }
            .ok_or_else(|| {
                let given = entry.params.get("dummies").map(|v| v.to_string());
                p.error(
                    "dummies",
                    format!(
                        "must be one of {}, got {}",
                        switched_capacitor::Dummies::NAMES.join(", "),
                        given.unwrap_or_default()
                    ),
                )
            })?;
            p.taken.insert("form");
            let form = match entry.params.get("form") {
                None => Some(switched_capacitor::Form::Beside),
                Some(Value::String(f)) => switched_capacitor::Form::from_name(f),
                Some(_) => None,
            }
            .ok_or_else(|| {
                let given = entry.params.get("form").map(|v| v.to_string());
                p.error(
                    "form",
                    format!(
                        "must be one of {}, got {}",
                        switched_capacitor::Form::NAMES.join(", "),
                        given.unwrap_or_default()
                    ),
                )
            })?;
            p.finish()?;
            switched_capacitor::generate(&switched_capacitor::Spec {
                name: &entry.name,
                bits,
                lsb_units,
                rows,
                dummies,
                form,
                plate,
                switch,
                switch_units,
                switch_rows,
                bias_segments,
                bias_length,
            })
            .map_err(wrap)
        }
        "varactor" => {
            let mut p = Params::new(entry);
            let spec = varactor::Spec {
                name: &entry.name,
                w: p.length("w_um")?,
                l: p.length("l_um")?,
                fingers: p.count("fingers")?,
                plate: p.length("plate_um")?,
                bias_w: p.length("bias_w_um")?,
                bias_length: p.length("bias_length_um")?,
                bias_segments: p.count("bias_segments")?,
            };
            p.finish()?;
            varactor::generate(&spec).map_err(wrap)
        }
        "inductor_loop" => {
            let mut p = Params::new(entry);
            let w = p.length("w_um")?;
            let s = p.length("s_um")?;
            let d = p.length("d_um")?;
            let keep_out = p
                .optional_length("keep_out_um")?
                .unwrap_or(inductor_loop::KEEP_OUT);
            p.finish()?;
            inductor_loop::generate(&entry.name, w, s, d, keep_out).map_err(wrap)
        }
        "vco_tank" => vco::tank(&tank_spec(entry)?)
            .map(|t| t.generated)
            .map_err(wrap),
        other => Err(BuildError::Param {
            cell: entry.name.clone(),
            error: ParamError::new("primitive", format!("no primitive named {}", other)),
        }),
    }
}

#[derive(Debug)]
pub struct Written {
    pub gds: PathBuf,
    pub spice: PathBuf,
    /// the project's own parasitic netlist, for a cell whose devices Magic cannot extract
    pub extracted: Option<PathBuf>,
}

/// Generates every entry first and writes only when all succeeded, each file through a rename.
pub fn build(entries: &[Entry], out: &Path) -> Result<Vec<Written>, BuildError> {
    let generated: Vec<Generated> = entries.iter().map(generate).collect::<Result<_, _>>()?;
    let io = |e: std::io::Error, p: &Path| {
        BuildError::Io(format!("cannot write {}: {}", p.display(), e))
    };
    let gds_dir = out.join("gds");
    let spice_dir = out.join("spice");
    let extracted_dir = out.join("extracted");
    for dir in [&gds_dir, &spice_dir, &extracted_dir] {
        fs::create_dir_all(dir).map_err(|e| io(e, dir))?;
    }

    // every file goes to a .part name first and is renamed only when all are written
    let mut moves: Vec<(PathBuf, PathBuf)> = Vec::new();
    let mut written = Vec::new();
    let mut failure = None;
    for g in &generated {
        let gds = gds_dir.join(format!("{}.gds", g.top));
        let spice = spice_dir.join(format!("{}.spice", g.top));
        let gds_part = gds.with_extension("gds.part");
        let spice_part = spice.with_extension("spice.part");
        moves.push((gds_part.clone(), gds.clone()));
        moves.push((spice_part.clone(), spice.clone()));
        let title = format!("{} (generated by amitilekit)", g.top);
        let extracted = g.extracted.as_ref().map(|text| {
            let path = extracted_dir.join(format!("{}.spice", g.top));
            let part = path.with_extension("spice.part");
            moves.push((part.clone(), path.clone()));
            (path, part, text)
        });
        written.push(Written {
            gds,
            spice,
            extracted: extracted.as_ref().map(|(path, _, _)| path.clone()),
        });
        let result = g
            .library
            .to_gds(&g.top)
            .save(&gds_part)
            .map_err(|e| BuildError::Io(format!("cannot write {}: {:?}", gds_part.display(), e)))
            .and_then(|_| {
                fs::write(&spice_part, spice_file(&title, &[&g.subckt]))
                    .map_err(|e| io(e, &spice_part))
            })
            .and_then(|_| match &extracted {
                Some((_, part, text)) => fs::write(part, text).map_err(|e| io(e, part)),
                None => Ok(()),
            });
        if let Err(e) = result {
            failure = Some(e);
            break;
        }
    }
    if let Some(e) = failure {
        for (part, _) in &moves {
            fs::remove_file(part).ok();
        }
        return Err(e);
    }
    for (part, path) in &moves {
        fs::rename(part, path).map_err(|e| io(e, path))?;
    }
    Ok(written)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A quad entry named `name`, without its unit size.
    fn quad(name: &str) -> String {
        format!(
            "[[cell]]\nname = \"{}\"\nblock = \"vco\"\nprimitive = \"npn_quad\"\n\
             centroid = {{ matched = [\"Q1\", \"Q2\"], dummies = 0 }}\n",
            name
        )
    }

    fn scratch(tag: &str) -> PathBuf {
        let dir =
            std::env::temp_dir().join(format!("amitilekit-cat-{}-{}", tag, std::process::id()));
        fs::remove_dir_all(&dir).ok();
        dir
    }

    #[test]
    fn builds_listed_cells() {
        let entries = parse(&(quad("q") + "unit_nx = 2\n")).unwrap();
        let out = scratch("ok");
        let written = build(&entries, &out).unwrap();
        assert_eq!(written.len(), 1);
        let spice = fs::read_to_string(&written[0].spice).unwrap();
        assert!(spice.contains(".subckt q cp cn e vss"));
        assert!(written[0].gds.exists());
        fs::remove_dir_all(&out).ok();
    }

    #[test]
    fn missing_and_bad_parameters_are_named_and_nothing_is_written() {
        let cases = [
            (quad("q"), "unit_nx", "missing"),
            (quad("q") + "unit_nx = \"two\"\n", "unit_nx", "whole number"),
            (quad("q") + "unit_nx = 11\n", "nx", "1 to 10"),
            (
                quad("q") + "unit_nx = 2\nwidth = 3\n",
                "width",
                "not a parameter",
            ),
            (
                quad("q").replace("npn_quad", "npn_quadd") + "unit_nx = 2\n",
                "primitive",
                "no primitive",
            ),
        ];
        for (i, (text, param, words)) in cases.iter().enumerate() {
            // a good cell first, so that a partial write would show
            let text = quad("good") + "unit_nx = 2\n" + text;
            let entries = parse(&text).unwrap();
            let out = scratch(&format!("bad{}", i));
            let err = build(&entries, &out).unwrap_err();
            let message = err.to_string();
            assert!(
                message.contains(&format!("parameter {}", param)),
                "{}",
                message
            );
            assert!(message.contains(words), "{}", message);
            assert!(
                !out.join("gds").join("good.gds").exists(),
                "partial file written for case {}",
                i
            );
            fs::remove_dir_all(&out).ok();
        }
    }

    #[test]
    fn quad_cores_default_to_one_and_are_checked() {
        let spice = |extra: &str| {
            let g = generate(&parse(&(quad("q") + "unit_nx = 2\n" + extra)).unwrap()[0]).unwrap();
            g.subckt.to_spice()
        };
        assert_eq!(spice(""), spice("cores = 1\n"));
        assert!(spice("cores = 2\n").contains(".subckt q cpa cna cpb cnb e vss"));
        for (extra, reason) in [
            ("cores = 0\n", "1 to 2"),
            ("cores = 3\n", "1 to 2"),
            ("cores = \"two\"\n", "whole number"),
            ("cores = -1\n", "whole number"),
        ] {
            let text = quad("q") + "unit_nx = 2\n" + extra;
            let err = generate(&parse(&text).unwrap()[0]).unwrap_err();
            let message = err.to_string();
            assert!(message.contains("parameter cores:"), "{}", message);
            assert!(message.contains(reason), "{}", message);
        }
    }

    #[test]
    fn centroid_table_is_required_and_read() {
        let head =
            "[[cell]]\nname = \"q\"\nblock = \"vco\"\nprimitive = \"npn_quad\"\nunit_nx = 2\n";
        assert!(parse(head).is_err());
        let entry = &parse(&format!(
            "{}centroid = {{ matched = [\"Q1\", \"Q2\"], dummies = 2, axes = \"x\" }}\n",
            head
        ))
        .unwrap()[0];
        let spec = entry.centroid.as_ref().unwrap();
        assert_eq!(spec.matched, ["Q1", "Q2"]);
        assert_eq!((spec.min_dummies, spec.axes), (2, Axes::X));
        for bad in [
            "centroid = { matched = [], dummies = 0 }",
            "centroid = { matched = [\"Q1\", \"Q2\"] }",
            "centroid = { matched = [\"Q1\", \"Q2\"], dummies = -1 }",
            "centroid = { matched = [\"Q1\", \"Q2\"], dummies = 0, axes = \"z\" }",
            "centroid = { matched = [\"Q1\", \"Q2\"], dummies = 0, spare = 1 }",
            "centroid = { matched = [1, 2], dummies = 0 }",
        ] {
            assert!(parse(&format!("{}{}\n", head, bad)).is_err(), "{}", bad);
        }
    }

    #[test]
    fn mos_parameters_are_read_in_microns_and_checked() {
        let pair = |extra: &str| {
            format!(
                "[[cell]]\nname = \"p\"\nblock = \"ota\"\nprimitive = \"cc_pair\"\n\
                 centroid = {{ matched = [\"A\", \"B\"], dummies = 4 }}\nunits = 2\nrows = 1\n{}",
                extra
            )
        };
        let good = "polarity = \"nmos\"\nw_um = 0.15\nl_um = 0.13\n";
        let g = generate(&parse(&pair(good)).unwrap()[0]).unwrap();
        assert!(g.subckt.devices[0]
            .params
            .contains(&("w".into(), "0.15u".into())));
        for (extra, param) in [
            ("polarity = \"nmos\"\nw_um = 0.155\nl_um = 0.13\n", "w"),
            ("polarity = \"nmos\"\nw_um = 0.1504\nl_um = 0.13\n", "w_um"),
            ("polarity = \"nfet\"\nw_um = 1.0\nl_um = 0.13\n", "polarity"),
            ("polarity = \"nmos\"\nw_um = \"1u\"\nl_um = 0.13\n", "w_um"),
            ("polarity = \"nmos\"\nw_um = 1.0\n", "l_um"),
            ("polarity = \"nmos\"\nw_um = 1.0\nl_um = 0.12\n", "l"),
        ] {
            let err = generate(&parse(&pair(extra)).unwrap()[0]).unwrap_err();
            assert!(
                err.to_string().contains(&format!("parameter {}:", param)),
                "{} gave {}",
                extra,
                err
            );
        }
    }

    fn bank_entry(extra: &str) -> String {
        format!(
            "[[cell]]\nname = \"bank\"\nblock = \"vco\"\nprimitive = \"switched_capacitor\"\n\
             bits = [\"b0\", \"b1\"]\nlsb_units = 1\nrows = 1\nplate_um = 6.3\nw_um = 4.5\n\
             l_um = 0.13\nswitch_units = 4\nbias_segments = 1\nbias_length_um = 6.39\n\
             centroid = {{ matched = [\"b0\", \"b1\"], dummies = 0 }}\n{}",
            extra
        )
    }

    #[test]
    fn switched_capacitor_dummies_are_read_by_name() {
        let count = |g: &Generated, model: &str| g.subckt.count(model);
        let ring = generate(&parse(&bank_entry("")).unwrap()[0]).unwrap();
        let named_ring = generate(&parse(&bank_entry("dummies = \"ring\"\n")).unwrap()[0]).unwrap();
        assert_eq!(ring.subckt.devices.len(), named_ring.subckt.devices.len());
        assert_eq!(count(&ring, "cap_cmim"), 15 * 2);

        let bare = generate(&parse(&bank_entry("dummies = \"none\"\n")).unwrap()[0]).unwrap();
        assert!(bare
            .subckt
            .devices
            .iter()
            .all(|d| !d.name.contains("dummy")));
        assert_eq!(count(&bare, "cap_cmim"), 3 * 2);
        assert_eq!(count(&bare, "rppd"), 3 * 2);
        assert_eq!(count(&bare, "sg13_lv_nmos"), 3 * 8);

        let ends = generate(&parse(&bank_entry("dummies = \"ends\"\n")).unwrap()[0]).unwrap();
        assert_eq!(count(&ends, "cap_cmim"), 5 * 2);

        for (extra, given) in [
            ("dummies = \"rings\"\n", "\"rings\""),
            ("dummies = \"None\"\n", "\"None\""),
            ("dummies = 0\n", "0"),
            ("dummies = false\n", "false"),
        ] {
            let err = generate(&parse(&bank_entry(extra)).unwrap()[0]).unwrap_err();
            let message = err.to_string();
            assert!(message.contains("parameter dummies:"), "{}", message);
            assert!(message.contains("ring, ends, none"), "{}", message);
            assert!(message.ends_with(given), "{}", message);
        }
    }

    #[test]
    fn switched_capacitor_form_is_read_by_name() {
        let spice = |extra: &str| {
            let g = generate(&parse(&bank_entry(extra)).unwrap()[0]).unwrap();
            g.subckt.to_spice()
        };
        assert_eq!(spice(""), spice("form = \"beside\"\n"));
        // the entry's one row of three units, drawn stacked, holds the same devices
        let stacked = spice("form = \"stacked\"\ndummies = \"none\"\n");
        assert_eq!(stacked, spice("dummies = \"none\"\n"));

        for (extra, given) in [
            ("form = \"Stacked\"\n", "\"Stacked\""),
            ("form = \"\"\n", "\"\""),
            ("form = 1\n", "1"),
        ] {
            let err = generate(&parse(&bank_entry(extra)).unwrap()[0]).unwrap_err();
            let message = err.to_string();
            assert!(message.contains("parameter form:"), "{}", message);
            assert!(message.contains("beside, stacked"), "{}", message);
            assert!(message.ends_with(given), "{}", message);
        }
        let err = generate(&parse(&bank_entry("form = \"stacked\"\n")).unwrap()[0]).unwrap_err();
        assert!(err.to_string().contains("parameter dummies:"), "{}", err);
    }

    #[test]
    fn switch_rows_default_to_one_and_are_checked() {
        let one = generate(&parse(&bank_entry("")).unwrap()[0]).unwrap();
        let named = generate(&parse(&bank_entry("switch_rows = 1\n")).unwrap()[0]).unwrap();
        assert_eq!(one.subckt.devices.len(), named.subckt.devices.len());
        for (extra, param) in [
            ("switch_rows = 3\n", "switch_rows"),
            ("switch_rows = 0\n", "switch_rows"),
            ("switch_rows = \"two\"\n", "switch_rows"),
        ] {
            let err = generate(&parse(&bank_entry(extra)).unwrap()[0]).unwrap_err();
            assert!(
                err.to_string().contains(&format!("parameter {}:", param)),
                "{} gave {}",
                extra,
                err
            );
        }
    }

    #[test]
    fn varactor_keys_are_read_and_checked() {
        let entry = |skip: &str, extra: &str| {
            let keys = [
                "w_um = 13.0",
                "l_um = 0.5",
                "fingers = 13",
                "plate_um = 18.0",
                "bias_w_um = 0.5",
                "bias_length_um = 6.39",
                "bias_segments = 5",
            ];
            let kept: Vec<&str> = keys.into_iter().filter(|k| !k.starts_with(skip)).collect();
            format!(
                "[[cell]]\nname = \"v\"\nblock = \"vco\"\nprimitive = \"varactor\"\n{}\n{}\
                 centroid = {{ matched = [\"gp\", \"gn\", \"cp\", \"cn\"], dummies = 0 }}\n",
                kept.join("\n"),
                extra
            )
        };
        let g = generate(&parse(&entry("none", "")).unwrap()[0]).unwrap();
        assert_eq!(g.subckt.count("cap_cmim"), 4);
        for (skip, extra, param) in [
            ("plate_um", "", "plate_um"),
            (
                "bias_length_um",
                "bias_length_um = \"long\"\n",
                "bias_length_um",
            ),
            ("fingers", "fingers = -1\n", "fingers"),
            ("none", "ng = 13\n", "ng"),
        ] {
            let err = generate(&parse(&entry(skip, extra)).unwrap()[0]).unwrap_err();
            assert!(
                err.to_string().contains(&format!("parameter {}:", param)),
                "{} {} gave {}",
                skip,
                extra,
                err
            );
        }
    }

    #[test]
    fn only_an_inductor_loop_may_go_without_a_centroid_table() {
        let loop_entry = "[[cell]]\nname = \"l\"\nblock = \"vco\"\nprimitive = \"inductor_loop\"\n\
                          w_um = 2.0\ns_um = 2.1\nd_um = 17.23\n";
        assert!(parse(loop_entry).unwrap()[0].centroid.is_none());
        let quad = loop_entry.replace("inductor_loop", "npn_quad");
        assert!(parse(&quad).is_err());
    }

    #[test]
    fn inductor_keep_out_is_read_in_microns_and_checked() {
        let loop_entry = |extra: &str| {
            format!(
                "[[cell]]\nname = \"l\"\nblock = \"vco\"\nprimitive = \"inductor_loop\"\n\
                 w_um = 2.0\ns_um = 2.1\nd_um = 15.48\n{}",
                extra
            )
        };
        for (extra, lead) in [
            ("", "31u"),
            ("keep_out_um = 5\n", "6u"),
            ("keep_out_um = 2.5\n", "3.5u"),
        ] {
            let g = generate(&parse(&loop_entry(extra)).unwrap()[0]).unwrap();
            assert!(
                g.subckt.devices[0]
                    .params
                    .contains(&("lead".into(), lead.into())),
                "{}",
                extra
            );
        }
        for (extra, param) in [
            ("keep_out_um = 0.995\n", "keep_out"),
            ("keep_out_um = 5.002\n", "keep_out"),
            ("keep_out_um = 0\n", "keep_out_um"),
            ("keep_out_um = -5.0\n", "keep_out_um"),
            ("keep_out_um = 5.0001\n", "keep_out_um"),
            ("keep_out_um = \"5u\"\n", "keep_out_um"),
        ] {
            let err = generate(&parse(&loop_entry(extra)).unwrap()[0]).unwrap_err();
            assert!(
                err.to_string().contains(&format!("parameter {}:", param)),
                "{} gave {}",
                extra,
                err
            );
        }
    }

    #[test]
    fn garbled_catalogue_is_refused() {
        assert!(parse("[[cell]\nname=").is_err());
        assert!(parse("[[cell]]\nblock = \"vco\"\nprimitive = \"npn_quad\"\ncentroid = { matched = [\"Q1\", \"Q2\"], dummies = 0 }\n").is_err());
        assert!(parse("[[cell]]\nname = \"a b\"\nblock = \"vco\"\nprimitive = \"npn_quad\"\ncentroid = { matched = [\"Q1\", \"Q2\"], dummies = 0 }\n").is_err());
        assert!(parse("[[cell]]\nname = \"a\"\nblock = \"vco\"\nprimitive = \"npn_quad\"\ncentroid = { matched = [\"Q1\", \"Q2\"], dummies = 0 }\n[[cell]]\nname = \"a\"\nblock = \"vco\"\nprimitive = \"npn_quad\"\ncentroid = { matched = [\"Q1\", \"Q2\"], dummies = 0 }\n").is_err());
        assert!(parse("[other]\n").is_err());
        assert!(parse("[[cell]]\nname = \"a\"\nprimitive = \"npn_quad\"\ncentroid = { matched = [\"Q1\", \"Q2\"], dummies = 0 }\nunit_nx = 2\n").is_err());
    }
}
