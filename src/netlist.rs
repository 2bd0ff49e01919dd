use std::fmt::Write;

/// One device or subcircuit call: `name nodes... model params...`.
#[derive(Clone, Debug, PartialEq)]
pub struct Device {
    pub name: String,
    pub nodes: Vec<String>,
    pub model: String,
    pub params: Vec<(String, String)>,
}

impl Device {
    pub fn new(name: &str, nodes: &[&str], model: &str) -> Self {
        Device {
            name: name.to_string(),
            nodes: nodes.iter().map(|n| n.to_string()).collect(),
            model: model.to_string(),
            params: Vec::new(),
        }
    }

    pub fn param(mut self, key: &str, value: impl ToString) -> Self {
        self.params.push((key.to_string(), value.to_string()));
        self
    }
}

#[derive(Clone, Debug, Default, PartialEq)]
pub struct Subckt {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
}

impl Subckt {
    pub fn new(name: &str, ports: &[&str]) -> Self {
        Subckt {
            name: name.to_string(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            devices: Vec::new(),
        }
    }

    pub fn add(&mut self, device: Device) {
        self.devices.push(device);
    }

    pub fn count(&self, model: &str) -> usize {
        self.devices.iter().filter(|d| d.model == model).count()
    }

    pub fn to_spice(&self) -> String {
        let mut out = String::new();
        writeln!(out, ".subckt {} {}", self.name, self.ports.join(" ")).unwrap();
        for d in &self.devices {
            write!(out, "{} {} {}", d.name, d.nodes.join(" "), d.model).unwrap();
            for (k, v) in &d.params {
                write!(out, " {}={}", k, v).unwrap();
            }
            out.push('\n');
        }
        writeln!(out, ".ends {}", self.name).unwrap();
        out
    }
}

/// A netlist file: a title line, then the subcircuits.
pub fn spice_file(title: &str, subckts: &[&Subckt]) -> String {
    let mut out = format!("* {}\n", title);
    for s in subckts {
        out.push_str(&s.to_spice());
    }
    out
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn writes_device_lines_in_order() {
        let mut s = Subckt::new("pair", &["a", "b", "e", "vss"]);
        s.add(Device::new("XQ1", &["a", "b", "e", "vss"], "npn13G2").param("Nx", 2));
        s.add(Device::new("XQ2", &["b", "a", "e", "vss"], "npn13G2").param("Nx", 2));
        let text = spice_file("pair", &[&s]);
        assert_eq!(
            text,
            "* pair\n.subckt pair a b e vss\nXQ1 a b e vss npn13G2 Nx=2\nXQ2 b a e vss npn13G2 Nx=2\n.ends pair\n"
        );
        assert_eq!(s.count("npn13G2"), 2);
    }
}
