pub mod cell;
pub mod dump;
pub mod gds;
pub mod shape;
pub mod tech;

pub use cell::{Cell, Class, Direction, Instance, Label, Pin, Port, PortUse, Shape};
pub use shape::{Orient, Point, Polygon, Rect, Transform};
pub use tech::Tech;

/// Every failure of the geometry core carries a sentence that names what is wrong.
#[derive(Debug, Clone, PartialEq)]
pub struct Error(pub String);

impl std::fmt::Display for Error {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        f.write_str(&self.0)
    }
}

impl std::error::Error for Error {}

pub type Result<T> = std::result::Result<T, Error>;

/// Build an [Error] from format arguments.
#[macro_export]
macro_rules! fail {
    ($($arg:tt)*) => { Err($crate::Error(format!($($arg)*))) };
}

/// The drawing grid in nm (the kit's rule `grid`, 0.005 um).
pub const GRID_NM: i64 = 5;

/// Microns to nm, refusing a value that is not on the 5 nm grid. `what` names the value in the error.
pub fn um_to_nm(um: f64, what: &str) -> Result<i64> {
    let nm = um * 1000.0;
    let rounded = nm.round();
    if !nm.is_finite() || (nm - rounded).abs() > 1e-6 {
        return fail!("{what} = {um} um is not a whole number of nm");
    }
    let rounded = rounded as i64;
    if rounded % GRID_NM != 0 {
        return fail!("{what} = {um} um is off the {GRID_NM} nm grid");
    }
    Ok(rounded)
}

/// nm as um text for LEF and messages: 1920 -> "1.92", 5 -> "0.005", -220 -> "-0.22".
pub fn nm_to_um_text(nm: i64) -> String {
    let sign = if nm < 0 { "-" } else { "" };
    let a = nm.abs();
    let whole = a / 1000;
    let frac = a % 1000;
    if frac == 0 {
        format!("{sign}{whole}")
    } else {
        let text = format!("{frac:03}");
        format!("{sign}{whole}.{}", text.trim_end_matches('0'))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn grid_value_just_past_the_limit_is_refused() {
        assert_eq!(um_to_nm(0.305, "x").unwrap(), 305);
        assert_eq!(um_to_nm(0.3, "x").unwrap(), 300);
        let off = um_to_nm(0.301, "nactiv_vss").unwrap_err();
        assert!(off.0.contains("nactiv_vss") && off.0.contains("grid"), "{off}");
        assert!(um_to_nm(0.3004, "x").unwrap_err().0.contains("whole number"));
    }

    #[test]
    fn um_text() {
        assert_eq!(nm_to_um_text(1920), "1.92");
        assert_eq!(nm_to_um_text(5), "0.005");
        assert_eq!(nm_to_um_text(-220), "-0.22");
        assert_eq!(nm_to_um_text(5040), "5.04");
        assert_eq!(nm_to_um_text(0), "0");
    }
}
