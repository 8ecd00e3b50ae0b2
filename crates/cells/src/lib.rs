pub mod conform;
pub mod down_shifter;
pub mod island;
pub mod lef;
pub mod mos;
pub mod schematic;
mod stages;
pub mod template;
pub mod template_cells;
pub mod up_shifters;

use std::path::PathBuf;

use geom::{fail, Cell, Result, Tech};

use schematic::Schematic;
use template::Template;
use template_cells::{hv_buf_x2, hv_fill, hv_inv_x1, hv_tap, hv_tie, iso_lo_x1};

/// Every cell the generators draw, in library order.
pub const NAMES: &[&str] = &["hv_inv_x1", "hv_tap", "hv_fill", "hv_buf_x2", "hv_tie", "iso_lo_x1", "ls_lh_cc_x1", "ls_lh_cr_x1", "ls_lh_cc_x4", "ls_lh_cm_x1", "ls_hl_x1"];

/// The template's island test cells, drawn from schematics of their own (tests/cases/island).
pub const TEST_NAMES: &[&str] = &["island_lv_test", "island_hv_test"];

/// The narrow NMOS finger's test cells, drawn from schematics of their own (tests/cases/narrow).
pub const NARROW_TEST_NAMES: &[&str] = &["narrow_inv_least", "narrow_inv_mid", "narrow_buf_two"];

pub struct Ctx {
    pub tech: Tech,
    pub tpl: Template,
    pub cells_dir: PathBuf,
    /// Size overrides "DEVICE.PARAM=VALUE", applied to every schematic read.
    pub sets: Vec<String>,
}

impl Ctx {
    pub fn new(tech: Tech, cells_dir: PathBuf, sets: Vec<String>) -> Result<Ctx> {
        let tpl = Template::from(&tech)?;
        Ok(Ctx { tech, tpl, cells_dir, sets })
    }

    pub fn schematic(&self, cell: &str) -> Result<Schematic> {
        let mut s = Schematic::load(&self.cells_dir.join(format!("{cell}.spice")), cell)?;
        for what in &self.sets {
            s.set(what)?;
        }
        Ok(s)
    }
}

/// The cell and, before it, every cell it places.
pub fn generate(ctx: &Ctx, name: &str) -> Result<Vec<Cell>> {
    let cell = match name {
        "hv_inv_x1" => hv_inv_x1(ctx)?,
        "hv_tap" => hv_tap(ctx)?,
        "hv_fill" => hv_fill(ctx)?,
        "hv_buf_x2" => hv_buf_x2(ctx)?,
        "hv_tie" => hv_tie(ctx)?,
        "iso_lo_x1" => iso_lo_x1(ctx)?,
        "ls_lh_cc_x1" => up_shifters::ls_lh_cc_x1(ctx)?,
        "ls_lh_cr_x1" => up_shifters::ls_lh_cr_x1(ctx)?,
        "ls_lh_cc_x4" => up_shifters::ls_lh_cc_x4(ctx)?,
        "ls_lh_cm_x1" => up_shifters::ls_lh_cm_x1(ctx)?,
        "ls_hl_x1" => down_shifter::ls_hl_x1(ctx)?,
        "island_lv_test" => template_cells::input_test(ctx, name)?,
        "island_hv_test" => template_cells::island_test(ctx, name)?,
        "narrow_inv_least" | "narrow_inv_mid" => template_cells::hv_inv(ctx, name)?,
        "narrow_buf_two" => template_cells::hv_buf(ctx, name)?,
        _ => return fail!("no generator draws a cell named {name}"),
    };
    let breaches = conform::breaches(&cell, &ctx.tpl);
    if !breaches.is_empty() {
        return fail!("{} breaks the row template:\n  {}", name, breaches.join("\n  "));
    }
    Ok(vec![cell])
}

#[cfg(test)]
mod tests;
