use std::collections::BTreeMap;
use std::path::Path;

use crate::{fail, um_to_nm, Result};

#[derive(Debug, Clone)]
pub struct Tech {
    pub origin: String,
    layers: BTreeMap<String, (i16, i16)>,
    rules: BTreeMap<String, f64>,
    devices: BTreeMap<String, f64>,
    lengths: BTreeMap<String, i64>,
    counts: BTreeMap<String, i64>,
}

impl Tech {
    pub fn load(path: &Path) -> Result<Tech> {
        let text = match std::fs::read_to_string(path) {
            Ok(text) => text,
            Err(e) => return fail!("the rule table {} cannot be read: {e}", path.display()),
        };
        Tech::parse(&text, &path.display().to_string())
    }

    pub fn parse(text: &str, origin: &str) -> Result<Tech> {
        let table: toml::Table = match text.parse() {
            Ok(t) => t,
            Err(e) => return fail!("the rule table {origin} is garbled: {}", e.to_string().lines().next().unwrap_or("")),
        };
        let section = |name: &str| -> Result<&toml::Table> {
            match table.get(name) {
                Some(toml::Value::Table(t)) if !t.is_empty() => Ok(t),
                Some(toml::Value::Table(_)) => fail!("the rule table {origin} has an empty [{name}] section"),
                Some(_) => fail!("the rule table {origin}: {name} is not a section"),
                None => fail!("the rule table {origin} has no [{name}] section"),
            }
        };
        let mut tech = Tech {
            origin: origin.to_string(),
            layers: BTreeMap::new(),
            rules: BTreeMap::new(),
            devices: BTreeMap::new(),
            lengths: BTreeMap::new(),
            counts: BTreeMap::new(),
        };
        for (name, value) in section("layers")? {
            let pair = value.as_array().and_then(|a| match a.as_slice() {
                [l, d] => Some((l.as_integer()?, d.as_integer()?)),
                _ => None,
            });
            match pair {
                Some((l, d)) if (0..=i16::MAX as i64).contains(&l) && (0..=i16::MAX as i64).contains(&d) => {
                    tech.layers.insert(name.clone(), (l as i16, d as i16));
                }
                _ => return fail!("the rule table {origin}: layer {name} is not [layer, datatype]"),
            }
        }
        for (name, value) in section("rules")? {
            let v = match value {
                toml::Value::Float(f) => *f,
                toml::Value::Integer(i) => *i as f64,
                _ => return fail!("the rule table {origin}: rule {name} is not a number"),
            };
            tech.rules.insert(name.clone(), v);
        }
        if table.contains_key("devices") {
            for (name, value) in section("devices")? {
                match value {
                    toml::Value::Float(f) => tech.devices.insert(name.clone(), *f),
                    toml::Value::Integer(i) => tech.devices.insert(name.clone(), *i as f64),
                    _ => return fail!("the rule table {origin}: devices.{name} is not a number"),
                };
            }
        }
        for (name, value) in section("template")? {
            match value {
                toml::Value::Float(f) => {
                    let nm = um_to_nm(*f, &format!("template.{name} in {origin}"))?;
                    tech.lengths.insert(name.clone(), nm);
                }
                toml::Value::Integer(i) => {
                    tech.counts.insert(name.clone(), *i);
                }
                _ => return fail!("the rule table {origin}: template.{name} is not a number"),
            }
        }
        if tech.rule_nm("grid")? != crate::GRID_NM {
            return fail!("the rule table {origin}: rule grid is not {} nm", crate::GRID_NM);
        }
        Ok(tech)
    }

    /// GDS (layer, datatype) of a kit layer name such as "Metal1.pin".
    pub fn layer(&self, name: &str) -> Result<(i16, i16)> {
        match self.layers.get(name) {
            Some(v) => Ok(*v),
            None => fail!("the rule table {} has no layer {name}", self.origin),
        }
    }

    /// A rule value as given (um, um2 or a count).
    pub fn rule(&self, name: &str) -> Result<f64> {
        match self.rules.get(name) {
            Some(v) => Ok(*v),
            None => fail!("the rule table {} has no rule {name}", self.origin),
        }
    }

    /// A length rule in nm, refused when it is not on the grid.
    pub fn rule_nm(&self, name: &str) -> Result<i64> {
        um_to_nm(self.rule(name)?, &format!("rule {name} in {}", self.origin))
    }

    /// A device limit such as "sg13_hv_nmos_w_min" in nm, refused when it is not on the grid.
    pub fn device_nm(&self, name: &str) -> Result<i64> {
        match self.devices.get(name) {
            Some(v) => um_to_nm(*v, &format!("devices.{name} in {}", self.origin)),
            None => fail!("the rule table {} has no devices.{name}", self.origin),
        }
    }

    /// A template length in nm.
    pub fn tpl(&self, name: &str) -> Result<i64> {
        match self.lengths.get(name) {
            Some(v) => Ok(*v),
            None if self.counts.contains_key(name) => fail!("template.{name} in {} is a count, not a length", self.origin),
            None => fail!("the rule table {} has no template.{name}", self.origin),
        }
    }

    /// A template count.
    pub fn tpl_count(&self, name: &str) -> Result<i64> {
        match self.counts.get(name) {
            Some(v) => Ok(*v),
            None => fail!("the rule table {} has no count template.{name}", self.origin),
        }
    }

    pub fn layer_names(&self) -> impl Iterator<Item = &String> {
        self.layers.keys()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const GOOD: &str = r#"
[template]
height = 5.04
tracks = 12
[layers]
"Metal1.drawing" = [8, 0]
[rules]
grid = 0.005
M1_b = 0.18
Act_d = 0.122
"#;

    #[test]
    fn loads_layers_rules_and_template() {
        let t = Tech::parse(GOOD, "good").unwrap();
        assert_eq!(t.layer("Metal1.drawing").unwrap(), (8, 0));
        assert_eq!(t.rule_nm("M1_b").unwrap(), 180);
        assert_eq!(t.tpl("height").unwrap(), 5040);
        assert_eq!(t.tpl_count("tracks").unwrap(), 12);
    }

    #[test]
    fn missing_table_fails_naming_the_file() {
        let e = Tech::load(Path::new("tests/cases/nokit/absent.toml")).unwrap_err();
        assert!(e.0.contains("absent.toml") && e.0.contains("cannot be read"), "{e}");
    }

    #[test]
    fn garbled_table_fails() {
        let e = Tech::parse("[rules\ngrid = ", "garbled.toml").unwrap_err();
        assert!(e.0.contains("garbled.toml") && e.0.contains("garbled"), "{e}");
        let e = Tech::parse(&GOOD.replace("[layers]", "[stray]"), "t").unwrap_err();
        assert!(e.0.contains("no [layers]"), "{e}");
        let e = Tech::parse(&GOOD.replace("[8, 0]", "\"8/0\""), "t").unwrap_err();
        assert!(e.0.contains("Metal1.drawing"), "{e}");
    }

    #[test]
    fn a_rule_the_table_lacks_is_named() {
        let t = Tech::parse(GOOD, "good").unwrap();
        let e = t.rule_nm("NW_b1").unwrap_err();
        assert!(e.0.contains("no rule NW_b1"), "{e}");
        assert!(t.layer("Metal9.drawing").unwrap_err().0.contains("Metal9.drawing"));
        assert!(t.tpl("e_nw").unwrap_err().0.contains("template.e_nw"));
    }

    #[test]
    fn a_device_limit_is_read_and_one_the_table_lacks_is_named() {
        let t = Tech::parse(&format!("{GOOD}[devices]\nsg13_hv_nmos_w_min = 0.3\n"), "t").unwrap();
        assert_eq!(t.device_nm("sg13_hv_nmos_w_min").unwrap(), 300);
        assert!(t.device_nm("sg13_hv_pmos_w_min").unwrap_err().0.contains("no devices.sg13_hv_pmos_w_min"));
        let e = Tech::parse(&format!("{GOOD}[devices]\nsg13_hv_nmos_w_min = \"0.30u\"\n"), "t").unwrap_err();
        assert!(e.0.contains("devices.sg13_hv_nmos_w_min"), "{e}");
        let off = Tech::parse(&format!("{GOOD}[devices]\nsg13_hv_nmos_w_min = 0.301\n"), "t").unwrap();
        assert!(off.device_nm("sg13_hv_nmos_w_min").unwrap_err().0.contains("grid"));
    }

    #[test]
    fn template_value_off_the_grid_is_refused_and_one_on_it_kept() {
        let on = Tech::parse(&GOOD.replace("height = 5.04", "height = 5.045"), "t").unwrap();
        assert_eq!(on.tpl("height").unwrap(), 5045);
        let off = Tech::parse(&GOOD.replace("height = 5.04", "height = 5.041"), "t").unwrap_err();
        assert!(off.0.contains("template.height") && off.0.contains("grid"), "{off}");
        // An area rule is a number, but not a length on the grid.
        let t = Tech::parse(GOOD, "good").unwrap();
        assert!(t.rule_nm("Act_d").unwrap_err().0.contains("grid"));
    }

    #[test]
    fn the_project_table_loads() {
        let path = Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tech/sg13g2.toml");
        let t = Tech::load(&path).unwrap();
        assert_eq!(t.tpl("e_nw").unwrap(), 620);
        assert_eq!(t.rule_nm("NW_b1").unwrap(), 1800);
        assert_eq!(t.layer("Activ.drawing").unwrap(), (1, 0));
        assert_eq!(t.device_nm("sg13_hv_nmos_w_min").unwrap(), 300);
    }
}
