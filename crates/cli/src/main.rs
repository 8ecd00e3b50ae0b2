use std::path::{Path, PathBuf};
use std::process::ExitCode;

use cells::{generate, lef, Ctx, NAMES};
use geom::{dump, gds, Result, Tech};

const USAGE: &str = "usage: drcells list | drcells gds|lef|shapes [CELL...] --out DIR [--tech FILE] [--cells DIR] [--set DEV.PARAM=VALUE]... [--as NAME]";

fn write(path: &Path, text: &str) -> Result<()> {
    std::fs::write(path, text).map_err(|e| geom::Error(format!("{} cannot be written: {e}", path.display())))
}

fn run(args: Vec<String>) -> Result<()> {
    let mut it = args.into_iter();
    let command = it.next().unwrap_or_default();
    let (mut out, mut tech, mut cells_dir, mut sets, mut names) = (None, PathBuf::from("tech/sg13g2.toml"), PathBuf::from("cells"), vec![], vec![]);
    let mut rename: Option<String> = None;
    while let Some(a) = it.next() {
        let mut value = |flag: &str| it.next().ok_or_else(|| geom::Error(format!("{flag} needs a value; {USAGE}")));
        match a.as_str() {
            "--out" => out = Some(PathBuf::from(value("--out")?)),
            "--tech" => tech = PathBuf::from(value("--tech")?),
            "--cells" => cells_dir = PathBuf::from(value("--cells")?),
            "--set" => sets.push(value("--set")?),
            "--as" => rename = Some(value("--as")?),
            flag if flag.starts_with('-') => return geom::fail!("unknown option {flag}; {USAGE}"),
            name => names.push(name.to_string()),
        }
    }
    // A study variant is drawn from its cell's generator and schematic under a name of its own
    if rename.is_some() && names.len() != 1 {
        return geom::fail!("--as names one cell's variant; {USAGE}");
    }
    if command == "list" {
        for name in NAMES {
            println!("{name}");
        }
        return Ok(());
    }
    if !["gds", "lef", "shapes"].contains(&command.as_str()) {
        return geom::fail!("{USAGE}");
    }
    let Some(out) = out else { return geom::fail!("--out DIR is needed; {USAGE}") };
    std::fs::create_dir_all(&out).map_err(|e| geom::Error(format!("{} cannot be made: {e}", out.display())))?;
    let ctx = Ctx::new(Tech::load(&tech)?, cells_dir, sets)?;
    if names.is_empty() {
        names = NAMES.iter().map(|s| s.to_string()).collect();
    }
    if command == "lef" {
        write(&out.join("deltarail_site.lef"), &lef::site(&ctx.tpl))?;
    }
    for name in &names {
        let mut drawn = generate(&ctx, name)?;
        if let Some(new) = &rename {
            drawn.last_mut().unwrap().name = new.clone();
        }
        let name = drawn.last().unwrap().name.clone();
        let refs: Vec<_> = drawn.iter().collect();
        let top = drawn.last().unwrap();
        match command.as_str() {
            "gds" => gds::write(&ctx.tech, &refs, &out.join(format!("{name}.gds")))?,
            "shapes" => write(&out.join(format!("{name}.shapes")), &dump::dump(&refs))?,
            _ => write(&out.join(format!("{name}.lef")), &lef::cell(top))?,
        }
    }
    Ok(())
}

fn main() -> ExitCode {
    match run(std::env::args().skip(1).collect()) {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("drcells: {e}");
            ExitCode::FAILURE
        }
    }
}

#[cfg(test)]
mod tests {
    use super::run;

    fn args(words: &[&str]) -> Vec<String> {
        words.iter().map(|w| w.to_string()).collect()
    }

    #[test]
    fn a_wrong_command_or_missing_out_fails() {
        assert!(run(args(&["nokit"])).unwrap_err().0.contains("usage"));
        assert!(run(args(&["gds", "hv_inv_x1"])).unwrap_err().0.contains("--out"));
        assert!(run(args(&["gds", "--bogus"])).unwrap_err().0.contains("unknown option --bogus"));
        assert!(run(args(&["gds", "--out"])).unwrap_err().0.contains("needs a value"));
        assert!(run(args(&["gds", "--out", "/tmp", "--as", "v1"])).unwrap_err().0.contains("one cell"));
    }

    #[test]
    fn a_missing_rule_table_fails_naming_it() {
        let out = std::env::temp_dir().join(format!("drcells_cli_{}", std::process::id()));
        let e = run(args(&["gds", "--out", out.to_str().unwrap(), "--tech", "tests/cases/nokit/sg13g2.toml"])).unwrap_err();
        std::fs::remove_dir_all(&out).ok();
        assert!(e.0.contains("nokit/sg13g2.toml") && e.0.contains("cannot be read"), "{e}");
    }
}
