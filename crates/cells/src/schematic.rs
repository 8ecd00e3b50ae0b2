use std::collections::BTreeMap;
use std::path::Path;

use geom::{fail, um_to_nm, Result};

#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    pub name: String,
    pub nets: Vec<String>,
    pub model: String,
    pub w: i64,
    pub l: i64,
    pub ng: i64,
}

#[derive(Debug, Clone)]
pub struct Schematic {
    pub cell: String,
    pub ports: Vec<String>,
    pub devices: BTreeMap<String, Device>,
}

/// A SPICE number with an SI suffix and an optional unit ("1.08u", "450n", "0.45um", "1e-6") in metres.
pub fn spice_number(text: &str) -> Option<f64> {
    let t = text.to_ascii_lowercase();
    let split = t.find(|c: char| c.is_ascii_alphabetic() && c != 'e').unwrap_or(t.len());
    let (num, suffix) = t.split_at(split);
    let value: f64 = num.parse().ok()?;
    let scale = if suffix.starts_with("meg") {
        1e6
    } else {
        match suffix.chars().next() {
            None => 1.0,
            Some('f') => 1e-15,
            Some('p') => 1e-12,
            Some('n') => 1e-9,
            Some('u') => 1e-6,
            Some('m') => 1e-3,
            Some('k') => 1e3,
            _ => return None,
        }
    };
    let unit = suffix.trim_start_matches("meg").get(if suffix.starts_with("meg") { 0 } else { 1 }..).unwrap_or("");
    if !(unit.is_empty() || unit == "m") {
        return None;
    }
    Some(value * scale)
}

impl Schematic {
    pub fn load(path: &Path, cell: &str) -> Result<Schematic> {
        match std::fs::read_to_string(path) {
            Ok(text) => Schematic::parse(&text, cell, &path.display().to_string()),
            Err(e) => fail!("the schematic {} cannot be read: {e}", path.display()),
        }
    }

    pub fn parse(text: &str, cell: &str, origin: &str) -> Result<Schematic> {
        // Join continuation lines, drop comments.
        let mut lines: Vec<(usize, String)> = vec![];
        for (n, raw) in text.lines().enumerate() {
            let line = raw.split('$').next().unwrap_or("").trim();
            if line.starts_with('*') || line.is_empty() {
                continue;
            }
            if let Some(rest) = line.strip_prefix('+') {
                match lines.last_mut() {
                    Some((_, last)) => *last += &format!(" {}", rest.trim()),
                    None => return fail!("{origin}:{}: a continuation line with nothing before it", n + 1),
                }
            } else {
                lines.push((n + 1, line.to_string()));
            }
        }
        let mut inside = false;
        let mut found = None;
        for (n, line) in &lines {
            let words: Vec<&str> = line.split_whitespace().collect();
            let head = words[0].to_ascii_lowercase();
            if head == ".subckt" {
                if words.len() < 2 {
                    return fail!("{origin}:{n}: .subckt without a name");
                }
                inside = words[1] == cell;
                if inside {
                    found = Some(Schematic {
                        cell: cell.to_string(),
                        ports: words[2..].iter().map(|s| s.to_string()).collect(),
                        devices: BTreeMap::new(),
                    });
                }
                continue;
            }
            if head == ".ends" {
                inside = false;
                continue;
            }
            if !inside || head.starts_with('.') {
                continue;
            }
            let s = found.as_mut().unwrap();
            if !head.starts_with('x') {
                return fail!("{origin}:{n}: device {} is not a subcircuit instance of a kit device", words[0]);
            }
            let name = words[0][1..].to_string();
            let mut nets = vec![];
            let mut params = BTreeMap::new();
            for w in &words[1..] {
                match w.split_once('=') {
                    Some((k, v)) => {
                        let v = match spice_number(v) {
                            Some(v) => v,
                            None => return fail!("{origin}:{n}: {name}: {k}={v} is not a number"),
                        };
                        params.insert(k.to_ascii_lowercase(), v);
                    }
                    None if params.is_empty() => nets.push(w.to_string()),
                    None => return fail!("{origin}:{n}: {name}: '{w}' after the parameters"),
                }
            }
            let model = match nets.pop() {
                Some(m) => m,
                None => return fail!("{origin}:{n}: {name} has no model"),
            };
            if !model.starts_with("sg13_") || nets.len() != 4 {
                return fail!("{origin}:{n}: {name}: expected d g s b and an sg13_ MOS model");
            }
            let size = |key: &str| -> Result<i64> {
                match params.get(key) {
                    Some(v) => um_to_nm(v * 1e6, &format!("{origin}:{n}: {name}.{key}")),
                    None => fail!("{origin}:{n}: {name} has no {key}="),
                }
            };
            let device = Device {
                name: name.clone(),
                nets,
                model,
                w: size("w")?,
                l: size("l")?,
                ng: params.get("ng").map(|v| *v as i64).unwrap_or(1),
            };
            if s.devices.insert(name.clone(), device).is_some() {
                return fail!("{origin}:{n}: device {name} stands twice");
            }
        }
        match found {
            Some(s) => Ok(s),
            None => fail!("{origin} has no .subckt {cell}"),
        }
    }

    pub fn device(&self, name: &str) -> Result<&Device> {
        match self.devices.get(name) {
            Some(d) => Ok(d),
            None => fail!("the schematic of {} has no device X{name}", self.cell),
        }
    }

    /// Apply a size override "m2.w=1.2u" (the study's variants).
    pub fn set(&mut self, what: &str) -> Result<()> {
        let Some((key, value)) = what.split_once('=') else {
            return fail!("--set {what}: expected DEVICE.PARAM=VALUE");
        };
        let Some((dev, param)) = key.split_once('.') else {
            return fail!("--set {what}: expected DEVICE.PARAM=VALUE");
        };
        let Some(v) = spice_number(value) else {
            return fail!("--set {what}: {value} is not a number");
        };
        let cell = self.cell.clone();
        let Some(d) = self.devices.get_mut(dev) else {
            return fail!("--set {what}: the schematic of {cell} has no device X{dev}");
        };
        match param {
            "w" => d.w = um_to_nm(v * 1e6, &format!("--set {what}"))?,
            "l" => d.l = um_to_nm(v * 1e6, &format!("--set {what}"))?,
            "ng" if v >= 1.0 && v.fract() == 0.0 => d.ng = v as i64,
            "ng" => return fail!("--set {what}: a finger count is a whole number from 1"),
            _ => return fail!("--set {what}: only w, l and ng can be set"),
        }
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const INV: &str = "* test\n.subckt inv A Y VDDH VSS\nXmn Y A VSS VSS sg13_hv_nmos w=1.08u l=450n ng=1\nXmp Y A VDDH VDDH sg13_hv_pmos\n+ w=1.31um l=0.4u\n.ends inv\n";

    #[test]
    fn reads_sizes_and_ports() {
        let s = Schematic::parse(INV, "inv", "t").unwrap();
        assert_eq!(s.ports, ["A", "Y", "VDDH", "VSS"]);
        let mn = s.device("mn").unwrap();
        assert_eq!((mn.w, mn.l, mn.model.as_str()), (1080, 450, "sg13_hv_nmos"));
        assert_eq!(s.device("mp").unwrap().w, 1310);
    }

    #[test]
    fn refuses_what_it_cannot_read() {
        assert!(Schematic::parse(INV, "nand", "t").unwrap_err().0.contains("no .subckt nand"));
        let off = INV.replace("w=1.08u", "w=1.081u");
        assert!(Schematic::parse(&off, "inv", "t").unwrap_err().0.contains("grid"));
        let bad = INV.replace("w=1.08u", "w=abc");
        assert!(Schematic::parse(&bad, "inv", "t").unwrap_err().0.contains("not a number"));
        let nol = INV.replace(" l=450n", "");
        assert!(Schematic::parse(&nol, "inv", "t").unwrap_err().0.contains("no l="));
        assert!(Schematic::load(Path::new("tests/cases/nokit/none.spice"), "inv").is_err());
    }

    #[test]
    fn set_overrides_a_size() {
        let mut s = Schematic::parse(INV, "inv", "t").unwrap();
        s.set("mn.w=0.8u").unwrap();
        assert_eq!(s.device("mn").unwrap().w, 800);
        assert!(s.set("m9.w=1u").unwrap_err().0.contains("no device Xm9"));
        assert!(s.set("mn.w=1.0001u").is_err());
    }

    #[test]
    fn numbers() {
        let near = |text: &str, v: f64| (spice_number(text).unwrap() - v).abs() <= v.abs() * 1e-12;
        assert!(near("450n", 450e-9));
        assert!(near("0.45um", 0.45e-6));
        assert!(near("1e-6", 1e-6));
        assert!(near("2meg", 2e6));
        assert_eq!(spice_number("1x"), None);
    }
}
