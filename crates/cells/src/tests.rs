use super::*;
use geom::Rect;
use std::path::Path;

fn ctx() -> Ctx {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    Ctx::new(Tech::load(&root.join("tech/sg13g2.toml")).unwrap(), root.join("cells"), vec![]).unwrap()
}

#[test]
fn every_cell_is_drawn_and_keeps_the_template() {
    let ctx = ctx();
    for name in NAMES {
        let cell = generate(&ctx, name).unwrap().pop().unwrap();
        assert_eq!(conform::breaches(&cell, &ctx.tpl), Vec::<String>::new());
    }
    for name in TEST_NAMES {
        let cell = generate(&with(&["--cells-island"]), name).unwrap().pop().unwrap();
        assert_eq!(conform::breaches(&cell, &ctx.tpl), Vec::<String>::new());
    }
    for name in NARROW_TEST_NAMES {
        let cell = generate(&with(&["--cells-narrow"]), name).unwrap().pop().unwrap();
        assert_eq!(conform::breaches(&cell, &ctx.tpl), Vec::<String>::new());
    }
}

/// A context with size overrides; "--cells-island" and "--cells-narrow" read the island and narrow
/// test cells' schematics.
fn with(sets: &[&str]) -> Ctx {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let tech = Tech::load(&root.join("tech/sg13g2.toml")).unwrap();
    let dir = if sets.contains(&"--cells-island") {
        root.join("tests/cases/island")
    } else if sets.contains(&"--cells-narrow") {
        root.join("tests/cases/narrow")
    } else {
        root.join("cells")
    };
    let sets = sets.iter().filter(|s| !s.starts_with("--")).map(|s| s.to_string()).collect();
    Ctx::new(tech, dir, sets).unwrap()
}

#[test]
fn nmos_fingers_one_step_past_the_row_window_are_refused() {
    let two = ["m2.ng=2", "m4.ng=2"];
    for cell in ["ls_lh_cc_x1", "ls_lh_cr_x1", "ls_lh_cc_x4"] {
        assert!(generate(&with(&["m2.w=2.16u", "m4.w=2.16u", two[0], two[1]]), cell).is_ok(), "{cell}");
        assert!(generate(&with(&["m2.w=3.52u", "m4.w=3.52u", two[0], two[1]]), cell).is_ok(), "{cell}");
        for w in ["2.15u", "3.53u"] {
            let e = generate(&with(&[&format!("m2.w={w}"), &format!("m4.w={w}"), two[0], two[1]]), cell).unwrap_err();
            assert!(e.0.contains("fingers of") && e.0.contains("1080 to 1760"), "{cell} {w}: {e}");
        }
    }
}

#[test]
fn an_island_pmos_one_step_too_wide_is_refused() {
    for cell in ["ls_lh_cc_x1", "ls_lh_cr_x1", "ls_lh_cc_x4", "ls_lh_cm_x1"] {
        assert!(generate(&with(&["in_p.w=1.10u"]), cell).is_ok(), "{cell}");
        assert!(generate(&with(&["in_p.w=1.105u"]), cell).unwrap_err().0.contains("island"), "{cell}");
    }
    assert!(generate(&with(&["--cells-island", "p.w=0.48u"]), "island_hv_test").is_ok());
    assert!(generate(&with(&["--cells-island", "p.w=0.485u"]), "island_hv_test").unwrap_err().0.contains("island"));
    assert!(generate(&with(&["--cells-island", "in_p.w=1.10u"]), "island_lv_test").is_ok());
    assert!(generate(&with(&["--cells-island", "in_p.w=1.105u"]), "island_lv_test").unwrap_err().0.contains("island"));
}

/// From 0.41 um in_n parts A's gate contact from the VSS jumper by Gat_b; up to 0.98 um it stays
/// under the row's N+ Activ edge.
#[test]
fn a_thin_in_n_one_step_past_either_limit_is_refused() {
    for cell in ["ls_lh_cc_x1", "ls_lh_cr_x1", "ls_lh_cc_x4", "ls_lh_cm_x1"] {
        assert!(generate(&with(&["in_n.w=0.41u"]), cell).is_ok(), "{cell}");
        assert!(generate(&with(&["in_n.w=0.405u"]), cell).unwrap_err().0.contains("too narrow"), "{cell}");
        assert!(generate(&with(&["in_n.w=0.98u"]), cell).is_ok(), "{cell}");
        assert!(generate(&with(&["in_n.w=0.985u"]), cell).unwrap_err().0.contains("N+ Activ"), "{cell}");
    }
}

#[test]
fn a_thick_input_inverter_is_refused() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let text = std::fs::read_to_string(root.join("cells/ls_lh_cc_x1.spice")).unwrap();
    let thick = text.replace("sg13_lv_nmos w=0.50u l=0.13u", "sg13_hv_nmos w=1.08u l=0.45u");
    assert_ne!(thick, text);
    let dir = std::env::temp_dir().join(format!("drcells_thick_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("ls_lh_cc_x1.spice"), thick).unwrap();
    let ctx = Ctx::new(Tech::load(&root.join("tech/sg13g2.toml")).unwrap(), dir.clone(), vec![]).unwrap();
    let e = generate(&ctx, "ls_lh_cc_x1").unwrap_err();
    std::fs::remove_dir_all(&dir).unwrap();
    assert!(e.0.contains("Xin_n is sg13_hv_nmos"), "{e}");
}

/// m2 and m4 take one to three fingers each. ls_lh_cc_x1's output NMOS shares m2's last source
/// column and stands Act_b apart where m2 ends on its drain; a device with two drains has them
/// joined in Metal1 above the VDDL band.
/// With pull-downs in two fingers of 1.65 um, above 0.585 um the keepers of ls_lh_cc_x1's latch reach
/// Q_N's GatPoly under them; with fingers of 1.35 um, above 0.66 um ls_lh_cr_x1's reach NW_d1 of the
/// island. One Activ needs both keepers at one width.
#[test]
fn keepers_one_step_too_wide_or_unequal_are_refused() {
    for (cell, pull_down, widest, why) in [("ls_lh_cc_x1", "3.30u", "0.585u", "GatPoly"), ("ls_lh_cc_x4", "3.30u", "0.585u", "GatPoly"), ("ls_lh_cr_x1", "2.70u", "0.66u", "island")] {
        let (m2, m4) = (format!("m2.w={pull_down}"), format!("m4.w={pull_down}"));
        let pull_downs = [m2.as_str(), m4.as_str(), "m2.ng=2", "m4.ng=2"];
        let at = |w: &str| {
            let keepers = [format!("k1.w={w}"), format!("k2.w={w}")];
            let sets: Vec<&str> = pull_downs.iter().copied().chain(keepers.iter().map(|k| k.as_str())).collect();
            generate(&with(&sets), cell)
        };
        let cell_drawn = at(widest).unwrap().pop().unwrap();
        assert_eq!(conform::breaches(&cell_drawn, &ctx().tpl), Vec::<String>::new(), "{cell}");
        let past = if cell == "ls_lh_cr_x1" { "0.665u" } else { "0.59u" };
        let e = at(past).unwrap_err();
        assert!(e.0.contains(why), "{cell}: {e}");
        let e = generate(&with(&["k1.w=0.40u"]), cell).unwrap_err();
        assert!(e.0.contains("one width"), "{cell}: {e}");
    }
}

#[test]
fn a_latch_without_keepers_is_refused() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    for cell in ["ls_lh_cc_x1", "ls_lh_cr_x1", "ls_lh_cc_x4"] {
        let dir = std::env::temp_dir().join(format!("drcells_no_keepers_{cell}"));
        std::fs::create_dir_all(&dir).unwrap();
        let text = std::fs::read_to_string(root.join(format!("cells/{cell}.spice"))).unwrap();
        let kept: Vec<&str> = text.lines().filter(|l| !l.starts_with("Xk")).collect();
        std::fs::write(dir.join(format!("{cell}.spice")), kept.join("\n")).unwrap();
        let tech = Tech::load(&root.join("tech/sg13g2.toml")).unwrap();
        let e = generate(&Ctx::new(tech, dir, vec![]).unwrap(), cell).unwrap_err();
        assert!(e.0.contains("k1"), "{cell}: {e}");
    }
}

#[test]
fn pull_downs_of_one_to_three_fingers_are_drawn_and_four_are_refused() {
    // The last two NMOS on the row's N+ edge: m2, then the output NMOS
    let gap = |c: &Cell| {
        let mut nmos: Vec<Rect> = c.on_layer("Activ.drawing").map(|s| s.bbox()).filter(|a| a.y0 == 300).collect();
        nmos.sort_by_key(|a| a.x0);
        let (m2, out) = (nmos[nmos.len() - 2], nmos[nmos.len() - 1]);
        out.x0 - m2.x1
    };
    let t = ctx().tpl;
    for (m2, m4) in [(1, 1), (1, 2), (2, 1), (2, 3), (3, 2), (3, 3)] {
        let sets = [format!("m2.w={}u", m2 as f64 * 1.5), format!("m2.ng={m2}"), format!("m4.w={}u", m4 as f64 * 1.5), format!("m4.ng={m4}")];
        let sets: Vec<&str> = sets.iter().map(|s| s.as_str()).collect();
        for cell in ["ls_lh_cc_x1", "ls_lh_cr_x1"] {
            let c = generate(&with(&sets), cell).unwrap_or_else(|e| panic!("{cell} {sets:?}: {e}")).pop().unwrap();
            // A join is one track of Metal1 over two finger pitches, among the NMOS drain contacts
            let two_pitches = 2 * (t.rules.cnt + 2 * t.rules.cnt_to_gate + 450);
            let joins = c
                .on_layer("Metal1.drawing")
                .map(|s| s.bbox())
                .filter(|m| m.y0 >= t.keepout.1 && m.y1 <= t.nactiv_y1 && m.height() == t.rules.m1_width && m.width() >= two_pitches)
                .count();
            assert_eq!(joins, (m2 == 3) as usize + (m4 == 3) as usize, "{cell} {sets:?}");
            if cell == "ls_lh_cc_x1" {
                assert_eq!(gap(&c) >= t.rules.act_space, m2 % 2 == 1, "{cell} {sets:?}: {}", gap(&c));
            }
        }
    }
    let e = generate(&with(&["m2.w=6.00u", "m2.ng=4", "m4.w=6.00u", "m4.ng=4"]), "ls_lh_cc_x1").unwrap_err();
    assert!(e.0.contains("one to 3 fingers"), "{e}");
}

/// Each pull-up and series PMOS is drawn at its own width, and a wider one's Activ keeps Gat_d
/// from a narrower neighbour's gate.
#[test]
fn unequal_pmos_in_a_chain_are_drawn_each_at_its_width() {
    for (cell, sets, widths) in [
        ("ls_lh_cc_x1", vec!["m1.w=0.50u"], vec![300, 500]),
        ("ls_lh_cc_x1", vec!["m3.w=0.40u"], vec![300, 400]),
        ("ls_lh_cr_x1", vec!["m5.w=0.80u", "m6.w=0.60u", "m1.w=0.45u"], vec![300, 450, 600, 800]),
        ("ls_lh_cm_x1", vec!["m2.w=0.90u"], vec![300, 900]),
        ("ls_lh_cm_x1", vec!["m1.w=0.45u", "m2.w=0.30u"], vec![300, 450]),
    ] {
        let ctx = with(&sets);
        let t = &ctx.tpl;
        let c = generate(&ctx, cell).unwrap().pop().unwrap();
        let band: Vec<Rect> = c.on_layer("Activ.drawing").map(|s| s.bbox()).filter(|a| a.y1 == t.pactiv_y1).collect();
        let mut found: Vec<i64> = band.iter().map(|a| a.height()).collect();
        found.sort();
        found.dedup();
        for w in &widths {
            assert!(found.contains(w), "{cell} {sets:?}: {found:?}");
        }
        // Only Activ that reaches below the gate's own device can come too close to its end cap
        for gate in c.on_layer("GatPoly.drawing").map(|s| s.bbox()) {
            let Some(own) = band.iter().find(|a| a.x0 < gate.x1 && gate.x0 < a.x1 && a.y0 < gate.y1 && gate.y0 < a.y1) else { continue };
            for a in band.iter().filter(|a| a.y0 < own.y0) {
                let gap = (a.x0 - gate.x1).max(gate.x0 - a.x1);
                assert!(gap <= 0 || gap >= t.rules.poly_to_activ, "{cell} {sets:?}: gate {gate:?} {gap} nm from {a:?}");
            }
        }
    }
}

/// Both thin devices of the input stage lie in the one ThickGateOx hole, TGO_b inside it.
#[test]
fn the_input_stage_shares_one_hole() {
    let ctx = ctx();
    let margin = ctx.tpl.rules.tgo_to_activ;
    for name in ["ls_lh_cc_x1", "ls_lh_cr_x1", "ls_lh_cc_x4", "ls_lh_cm_x1"] {
        let cell = generate(&ctx, name).unwrap().pop().unwrap();
        let oxide: Vec<Rect> = cell.on_layer("ThickGateOx.drawing").map(|s| s.bbox()).collect();
        assert_eq!(oxide.len(), 4, "{name}");
        let hole = Rect::new(oxide[2].x1, oxide[0].y1, oxide[3].x0, oxide[1].y0);
        let inside: Vec<Rect> = cell
            .on_layer("Activ.drawing")
            .map(|s| s.bbox())
            .filter(|a| a.x0 >= hole.x0 + margin && a.x1 <= hole.x1 - margin && a.y0 >= hole.y0 + margin && a.y1 <= hole.y1 - margin)
            .collect();
        // in_n, in_p and the island's tie
        assert_eq!(inside.len(), 3, "{name}: {inside:?} in {hole:?}");
    }
}

#[test]
fn a_thin_oxide_island_opens_thickgateox_and_a_thick_one_does_not() {
    let thin = generate(&with(&["--cells-island"]), "island_lv_test").unwrap().pop().unwrap();
    let thick = generate(&with(&["--cells-island"]), "island_hv_test").unwrap().pop().unwrap();
    assert_eq!(thin.on_layer("ThickGateOx.drawing").count(), 4);
    assert_eq!(thick.on_layer("ThickGateOx.drawing").count(), 1);
}

#[test]
fn the_band_is_cut_over_the_island_column_and_kept_as_a_strip() {
    let ctx = ctx();
    for name in ["ls_lh_cc_x1", "ls_lh_cr_x1", "ls_lh_cc_x4", "ls_lh_cm_x1"] {
        let cell = generate(&ctx, name).unwrap().pop().unwrap();
        let band: Vec<Rect> = cell.on_layer("NWell.drawing").map(|s| s.bbox()).filter(|r| r.y0 >= ctx.tpl.nwell_y0).collect();
        let t = &ctx.tpl;
        assert!(band.iter().any(|r| r.x0 == -t.nwell_side && r.x1 == t.remnant), "{name}: {band:?}");
        assert!(band.iter().any(|r| r.y0 == t.h - t.e_nw && r.y1 == t.h + t.e_nw), "{name}: no strip across the column");
    }
}

/// The VDDL track holds a Via1 (V1_a) with V1_c on both sides, read from the rule table.
#[test]
fn vddl_track_holds_a_via1() {
    let ctx = ctx();
    let need = ctx.tech.rule_nm("V1_a").unwrap() + 2 * ctx.tech.rule_nm("V1_c").unwrap();
    let (y0, y1) = ctx.tpl.vddl;
    assert!(y1 - y0 >= need, "VDDL track {} nm, a Via1 needs {need} nm", y1 - y0);
    assert_eq!((y0, y1), (710, 970));
    assert_eq!(ctx.tpl.keepout, (530, 1150));
}

#[test]
fn a_schematic_size_moves_the_layout() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let tech = Tech::load(&root.join("tech/sg13g2.toml")).unwrap();
    let narrow = Ctx::new(tech.clone(), root.join("cells"), vec!["mp.w=0.8u".into()]).unwrap();
    let cell = generate(&narrow, "hv_inv_x1").unwrap().pop().unwrap();
    let pmos = cell.on_layer("Activ.drawing").map(|s| s.bbox()).find(|r| r.y0 > 2000).unwrap();
    assert_eq!(pmos.height(), 800);
    let too_wide = Ctx::new(tech, root.join("cells"), vec!["mn.w=1.8u".into()]).unwrap();
    assert!(generate(&too_wide, "hv_inv_x1").unwrap_err().0.contains("does not fit"));
}

/// hv_buf_x2 stands on VDDH alone, with no VDDL port, island or ThickGateOx hole; eight sites at
/// the schematic's sizes.
#[test]
fn hv_buf_x2_is_drawn_on_vddh_alone_and_keeps_the_template() {
    let drawn = |sets: &[&str]| {
        let ctx = with(sets);
        let c = generate(&ctx, "hv_buf_x2").unwrap_or_else(|e| panic!("{sets:?}: {e}")).pop().unwrap();
        assert_eq!(conform::breaches(&c, &ctx.tpl), Vec::<String>::new(), "{sets:?}");
        let ports: Vec<&str> = c.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(ports, ["A", "Y", "VDDH", "VSS"], "{sets:?}");
        assert_eq!(c.on_layer("NWell.drawing").count(), 1, "{sets:?}");
        assert_eq!(c.on_layer("ThickGateOx.drawing").count(), 1, "{sets:?}");
        c
    };
    assert_eq!(drawn(&[]).width, 8 * ctx().tpl.site);
    for fingers in [1, 3, 4] {
        let (n, p) = (format!("out_n.w={}u", 1.08 * fingers as f64), format!("out_p.w={}u", 0.94 * fingers as f64));
        let (nf, pf) = (format!("out_n.ng={fingers}"), format!("out_p.ng={fingers}"));
        drawn(&[&n, &p, &nf, &pf]);
    }
    // Long small gates move A's contact left of its track, wide output fingers lift it over Y_N's
    for sets in [["mid_n.l=0.80u"], ["mid_p.l=0.80u"], ["mid_p.w=0.30u"], ["out_n.w=3.52u"]] {
        drawn(&sets);
    }
}

#[test]
fn hv_buf_x2_refuses_fingers_its_stages_cannot_pair() {
    let refused = |sets: &[&str]| generate(&with(sets), "hv_buf_x2").unwrap_err().0;
    let e = refused(&["out_p.ng=3", "out_p.w=2.82u"]);
    assert!(e.contains("Xout_n has 2 fingers and Xout_p 3") && e.contains("one PMOS finger over each NMOS finger"), "{e}");
    let e = refused(&["mid_n.ng=2", "mid_n.w=2.16u"]);
    assert!(e.contains("one finger each"), "{e}");
}

/// hv_tie stands on VDDH alone, four sites at the schematic's sizes.
#[test]
fn hv_tie_is_drawn_on_vddh_alone_and_keeps_the_template() {
    let drawn = |sets: &[&str]| {
        let ctx = with(sets);
        let c = generate(&ctx, "hv_tie").unwrap_or_else(|e| panic!("{sets:?}: {e}")).pop().unwrap();
        assert_eq!(conform::breaches(&c, &ctx.tpl), Vec::<String>::new(), "{sets:?}");
        let ports: Vec<&str> = c.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(ports, ["HI", "LO", "VDDH", "VSS"], "{sets:?}");
        assert_eq!(c.on_layer("NWell.drawing").count(), 1, "{sets:?}");
        assert_eq!(c.on_layer("ThickGateOx.drawing").count(), 1, "{sets:?}");
        c
    };
    assert_eq!(drawn(&[]).width, 4 * ctx().tpl.site);
    for sets in [["mn.l=0.80u"], ["mp.l=0.80u"], ["mn.w=1.76u"], ["mp.w=0.30u"]] {
        drawn(&sets);
    }
    let e = generate(&with(&["mn.ng=2"]), "hv_tie").unwrap_err();
    assert!(e.0.contains("one finger each"), "{e}");
}

/// Each gate hangs on the other device's drain, so no GatPoly joins Xmn's gate to Xmp's; each
/// gate's contact lies under the other net's pin.
#[test]
fn hv_tie_keeps_its_gates_apart() {
    let ctx = ctx();
    let t = &ctx.tpl;
    let c = generate(&ctx, "hv_tie").unwrap().pop().unwrap();
    let touch = |a: &Rect, b: &Rect| a.x0 <= b.x1 && b.x0 <= a.x1 && a.y0 <= b.y1 && b.y0 <= a.y1;
    let inside = |a: &Rect, b: &Rect| b.x0 <= a.x0 && a.x1 <= b.x1 && b.y0 <= a.y0 && a.y1 <= b.y1;
    let poly: Vec<Rect> = c.on_layer("GatPoly.drawing").map(|s| s.bbox()).collect();
    let activ: Vec<Rect> = c.on_layer("Activ.drawing").map(|s| s.bbox()).collect();
    let conts: Vec<Rect> = c.on_layer("Cont.drawing").map(|s| s.bbox()).collect();
    let nmos = *activ.iter().find(|a| a.y0 == t.nactiv_y0).unwrap();
    let pmos = *activ.iter().find(|a| a.y1 == t.pactiv_y1).unwrap();

    // GatPoly joined to the gate over one Activ
    let joined = |activ: &Rect| {
        let mut found: Vec<Rect> = poly.iter().filter(|g| touch(g, activ)).copied().collect();
        loop {
            let more: Vec<Rect> = poly.iter().filter(|g| !found.contains(g) && found.iter().any(|f| touch(g, f))).copied().collect();
            if more.is_empty() {
                return found;
            }
            found.extend(more);
        }
    };

    for (own, other, net) in [(nmos, pmos, "HI"), (pmos, nmos, "LO")] {
        let gate = joined(&own);
        assert!(gate.iter().all(|g| !touch(g, &other)), "{net}: {gate:?}");
        let on_gate: Vec<&Rect> = conts.iter().filter(|k| gate.iter().any(|g| inside(k, g))).collect();
        assert_eq!(on_gate.len(), 1, "{net}: {on_gate:?}");
        let pins: Vec<Rect> = c.pins.iter().filter(|p| p.net == net).map(|p| p.rect).collect();
        assert!(pins.iter().any(|p| inside(on_gate[0], p)), "{net}: {:?} under none of {pins:?}", on_gate[0]);
    }
}

/// iso_lo_x1 stands on VDDH alone, eight sites at the schematic's sizes.
#[test]
fn iso_lo_x1_is_drawn_on_vddh_alone_and_keeps_the_template() {
    let drawn = |sets: &[&str]| {
        let ctx = with(sets);
        let c = generate(&ctx, "iso_lo_x1").unwrap_or_else(|e| panic!("{sets:?}: {e}")).pop().unwrap();
        assert_eq!(conform::breaches(&c, &ctx.tpl), Vec::<String>::new(), "{sets:?}");
        let ports: Vec<&str> = c.ports.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(ports, ["A", "ISO", "Y", "VDDH", "VSS"], "{sets:?}");
        assert_eq!(c.on_layer("NWell.drawing").count(), 1, "{sets:?}");
        assert_eq!(c.on_layer("ThickGateOx.drawing").count(), 1, "{sets:?}");
        c
    };
    assert_eq!(drawn(&[]).width, 8 * ctx().tpl.site);
    // Longer gates push A_N's bridge past Y's nearest track or shift the PMOS off ISO's; narrow
    // NMOS fingers step their sources
    let variants: [&[&str]; 8] = [
        &["n_a.l=0.80u"],
        &["p_a.l=0.80u"],
        &["in_p.l=0.80u"],
        &["n_iso.l=0.80u", "p_iso.l=0.80u"],
        &["n_iso.w=0.30u", "n_a.w=0.30u"],
        &["n_iso.w=1.76u", "n_a.w=1.76u"],
        &["p_iso.w=0.30u", "p_a.w=0.30u"],
        &["in_n.w=0.30u"],
    ];
    for sets in variants {
        drawn(sets);
    }
}

/// The NMOS stand in parallel on one output column under a Y pin; the PMOS in series on one Activ,
/// with no contact on the node between their gates.
#[test]
fn iso_lo_x1_shares_the_output_column_and_the_series_activ() {
    let ctx = ctx();
    let t = &ctx.tpl;
    let c = generate(&ctx, "iso_lo_x1").unwrap().pop().unwrap();
    let gates = |y: i64| {
        let mut found: Vec<Rect> = c.on_layer("GatPoly.drawing").map(|s| s.bbox()).filter(|g| g.y0 < y && y < g.y1 && g.height() > 1000).collect();
        found.sort_by_key(|g| g.x0);
        found
    };
    let conts: Vec<Rect> = c.on_layer("Cont.drawing").map(|s| s.bbox()).collect();
    let between = |a: &Rect, b: &Rect, y: (i64, i64)| conts.iter().filter(|k| k.x0 >= a.x1 && k.x1 <= b.x0 && k.y0 >= y.0 && k.y1 <= y.1).copied().collect::<Vec<Rect>>();

    // in_n, n_iso, n_a; in_p, p_iso, p_a
    let nmos = gates(t.nactiv_y0 + 100);
    let pmos = gates(t.pactiv_y1 - 100);
    assert_eq!((nmos.len(), pmos.len()), (3, 3), "{nmos:?} {pmos:?}");
    let output = between(&nmos[1], &nmos[2], (t.nactiv_y0, t.nactiv_y1));
    assert!(!output.is_empty());
    let y_pins: Vec<Rect> = c.pins.iter().filter(|p| p.net == "Y").map(|p| p.rect).collect();
    for k in &output {
        assert!(y_pins.iter().any(|p| p.x0 <= k.x0 && k.x1 <= p.x1 && p.y0 <= k.y0 && k.y1 <= p.y1), "{k:?} under no Y pin");
    }
    assert_eq!(between(&pmos[1], &pmos[2], (t.pactiv_y0, t.pactiv_y1)), vec![]);
    let band: Vec<Rect> = c.on_layer("Activ.drawing").map(|s| s.bbox()).filter(|a| a.y1 == t.pactiv_y1).collect();
    for x in (pmos[1].x1..=pmos[2].x0).step_by(5) {
        assert!(band.iter().any(|a| a.x0 <= x && x <= a.x1), "no Activ at x = {x} nm between the series gates");
    }
}

#[test]
fn iso_lo_x1_refuses_a_schematic_without_a_device() {
    for device in ["Xin_p", "Xn_a", "Xn_iso", "Xp_iso"] {
        let e = edited("iso_lo_x1", "iso_missing", |text| text.lines().filter(|l| !l.starts_with(&format!("{device} "))).collect::<Vec<&str>>().join("\n")).unwrap_err();
        assert!(e.0.contains(&format!("the schematic of iso_lo_x1 has no device {device}")), "{device}: {e}");
    }
}

/// The band holds 0.94 um of P+ Activ; one 5 nm step more in any PMOS is refused, naming it.
#[test]
fn iso_lo_x1_refuses_a_pmos_wider_than_the_band() {
    for device in ["in_p", "p_iso", "p_a"] {
        assert!(generate(&with(&[&format!("{device}.w=0.94u")]), "iso_lo_x1").is_ok(), "{device}");
        let e = generate(&with(&[&format!("{device}.w=0.945u")]), "iso_lo_x1").unwrap_err();
        assert!(e.0.contains(&format!("X{device} w = 945 nm does not fit in the band (P+ Activ y 3300 to 4240)")), "{device}: {e}");
    }
    let e = generate(&with(&["p_a.w=0.90u"]), "iso_lo_x1").unwrap_err();
    assert!(e.0.contains("Xp_iso and Xp_a need one width"), "{e}");
}

/// ISO's PMOS stands at VDDH and A_N's at Y; a schematic with the two swapped is refused.
#[test]
fn iso_lo_x1_refuses_its_series_pmos_swapped() {
    let swapped = |text: &str| text.replace("Xp_iso S ISO VDDH VDDH", "Xp_iso Y ISO S VDDH").replace("Xp_a Y A_N S VDDH", "Xp_a S A_N VDDH VDDH");
    let e = edited("iso_lo_x1", "iso_swapped", swapped).unwrap_err();
    assert!(e.0.contains("Xp_iso has its source on S, where the layout draws VDDH"), "{e}");
}

/// Pull-ups longer than the pull-downs move m2 right; shorter ones move m1 right instead, so the
/// NMOS stay where they stood.
#[test]
fn longer_pull_ups_move_m2_and_shorter_ones_move_m1() {
    let activ = |cell: &Cell| cell.on_layer("Activ.drawing").map(|s| s.bbox()).filter(|r| r.y1 < 2500).map(|r| r.x1).max().unwrap();
    let base = generate(&with(&["m1.l=0.45u", "m3.l=0.45u"]), "ls_lh_cc_x1").unwrap().pop().unwrap();
    for (m1, m3, moved) in [("0.80u", "0.65u", 550), ("0.50u", "0.40u", 0), ("0.45u", "0.40u", 0)] {
        let drawn = generate(&with(&[&format!("m1.l={m1}"), &format!("m3.l={m3}")]), "ls_lh_cc_x1").unwrap().pop().unwrap();
        assert_eq!(conform::breaches(&drawn, &with(&[]).tpl), Vec::<String>::new());
        assert_eq!(activ(&drawn) - activ(&base), moved, "{m1} {m3}");
    }
}

/// In ls_lh_cr_x1 the PMOS chain stays at the band's edge; m1 longer than the pull-downs moves the
/// NMOS right by the difference, so that m6's gate still stands over m4's first. Within the row's
/// sites the cell keeps 12.48 um up to m1 at 0.90 um, where a 0.50 um Xout_n takes one site more.
#[test]
fn longer_pull_ups_in_ls_lh_cr_x1_move_the_nmos_and_keep_m6_over_m4() {
    let t = ctx().tpl;
    let r = &t.rules;
    // Pull-down gates and the chain's gates, left to right
    let gates = |c: &Cell| {
        let poly: Vec<Rect> = c.on_layer("GatPoly.drawing").map(|s| s.bbox()).collect();
        let m2 = ctx().schematic("ls_lh_cr_x1").unwrap().device("m2").unwrap().clone();
        let pull_down_top = t.nactiv_y0 + m2.w / m2.ng + r.endcap;
        let mut nmos: Vec<Rect> = poly.iter().copied().filter(|g| g.y0 == t.nactiv_y0 - r.endcap && g.y1 == pull_down_top).collect();
        let mut chain: Vec<Rect> = poly.iter().copied().filter(|g| g.y0 == t.pactiv_y1 - 300 - r.endcap && g.y1 == t.pactiv_y1 + r.endcap).collect();
        nmos.sort_by_key(|g| g.x0);
        chain.sort_by_key(|g| g.x0);
        assert_eq!(nmos.len(), 4, "{}: {nmos:?}", c.name);
        // m1, m5, m6, m3, then Xout_p
        assert_eq!(chain.len(), 5, "{}: {chain:?}", c.name);
        (nmos, chain)
    };
    // The widths below are those of a 1.08 um Xout_n unless a case sets another
    let base = generate(&with(&["out_n.w=1.08u"]), "ls_lh_cr_x1").unwrap().pop().unwrap();
    let (base_nmos, base_chain) = gates(&base);
    for (sets, moved, sites) in [
        (vec!["m1.l=0.60u"], 150, 26),
        (vec!["m1.l=0.75u"], 300, 26),
        (vec!["m1.l=0.90u"], 450, 26),
        (vec!["m1.l=0.60u", "m3.l=0.60u"], 150, 26),
        (vec!["m1.l=0.60u", "out_n.w=0.50u"], 150, 26),
        (vec!["m1.l=0.75u", "out_n.w=0.50u"], 300, 26),
        (vec!["m1.l=0.90u", "out_n.w=0.50u"], 450, 27),
        (vec!["m1.l=0.60u", "m3.l=0.60u", "out_n.w=0.50u"], 150, 26),
        (vec!["m1.l=0.90u", "m3.l=0.90u"], 450, 27),
        (vec!["m1.l=0.40u"], -50, 25),
    ] {
        let ctx = with(&[&["out_n.w=1.08u"], &sets[..]].concat());
        let c = generate(&ctx, "ls_lh_cr_x1").unwrap_or_else(|e| panic!("{sets:?}: {e}")).pop().unwrap();
        assert_eq!(conform::breaches(&c, &ctx.tpl), Vec::<String>::new(), "{sets:?}");
        let (nmos, chain) = gates(&c);
        assert_eq!((chain[2].x0, chain[2].x1), (nmos[2].x0, nmos[2].x1), "{sets:?}: m6 {:?} over m4 {:?}", chain[2], nmos[2]);
        assert_eq!(chain[0].x0, base_chain[0].x0, "{sets:?}: the chain moved");
        assert_eq!(nmos[0].x0 - base_nmos[0].x0, moved, "{sets:?}");
        assert_eq!(c.width, sites * t.site, "{sets:?}");
    }
    let e = generate(&with(&["m6.l=0.60u"]), "ls_lh_cr_x1").unwrap_err();
    assert!(e.0.contains("m6 needs m4's gate length"), "{e}");
    let e = generate(&with(&["m1.l=0.395u"]), "ls_lh_cr_x1").unwrap_err();
    assert!(e.0.contains("Xm1 has l = 395 nm, under the kit's least 400 nm"), "{e}");
}

/// The kit's I/O LevelUp covers 95.2 um2, 18.72 um of the row; ls_lh_cc_x4 may take all of it at
/// every m1 and m3 length the sizing sweep draws.
#[test]
fn ls_lh_cc_x4_keeps_the_template_within_the_level_ups_area() {
    for sets in [vec![], vec!["m1.l=0.45u"], vec!["m1.l=0.80u", "m3.l=0.65u"], vec!["m1.l=0.80u", "m3.l=0.80u"]] {
        let ctx = with(&sets);
        let c = generate(&ctx, "ls_lh_cc_x4").unwrap_or_else(|e| panic!("{sets:?}: {e}")).pop().unwrap();
        assert_eq!(conform::breaches(&c, &ctx.tpl), Vec::<String>::new(), "{sets:?}");
        assert!(c.width <= 39 * ctx.tpl.site, "{sets:?}: {} nm", c.width);
    }
}

#[test]
fn ls_lh_cc_x4_draws_pull_downs_of_one_to_three_fingers() {
    for (m2, m4) in [(1, 1), (1, 3), (2, 2), (3, 1), (3, 3)] {
        let sets = [format!("m2.w={}u", m2 as f64 * 1.5), format!("m2.ng={m2}"), format!("m4.w={}u", m4 as f64 * 1.5), format!("m4.ng={m4}")];
        let sets: Vec<&str> = sets.iter().map(|s| s.as_str()).collect();
        let ctx = with(&sets);
        let c = generate(&ctx, "ls_lh_cc_x4").unwrap_or_else(|e| panic!("{sets:?}: {e}")).pop().unwrap();
        assert_eq!(conform::breaches(&c, &ctx.tpl), Vec::<String>::new(), "{sets:?}");
    }
}

/// One bridge of GatPoly joins each NMOS gate of the two inverters to the PMOS gate over it.
#[test]
fn the_output_inverter_stands_a_pmos_finger_over_each_nmos_finger() {
    for fingers in [1, 2, 3, 4, 6] {
        let (n, p) = (format!("out_n.w={}u", 1.08 * fingers as f64), format!("out_p.w={}u", 0.94 * fingers as f64));
        let (nf, pf) = (format!("out_n.ng={fingers}"), format!("out_p.ng={fingers}"));
        let ctx = with(&[&n, &p, &nf, &pf, "mid_n.w=1.08u"]);
        let t = &ctx.tpl;
        let c = generate(&ctx, "ls_lh_cc_x4").unwrap_or_else(|e| panic!("{fingers} fingers: {e}")).pop().unwrap();
        assert_eq!(conform::breaches(&c, t), Vec::<String>::new(), "{fingers} fingers");
        let (n_top, p_bottom) = (t.nactiv_y0 + 1080, t.pactiv_y1 - 940);
        let bridges = c.on_layer("GatPoly.drawing").map(|s| s.bbox()).filter(|g| g.y0 <= n_top && g.y1 >= p_bottom).count();
        assert_eq!(bridges, fingers + 1, "{fingers} fingers");
    }
}

#[test]
fn an_output_inverter_the_row_cannot_hold_is_refused() {
    let refused = |sets: &[&str]| generate(&with(sets), "ls_lh_cc_x4").unwrap_err().0;
    assert!(generate(&with(&["out_n.w=7.04u"]), "ls_lh_cc_x4").is_ok());
    for w in ["4.30u", "7.08u"] {
        let e = refused(&[&format!("out_n.w={w}")]);
        assert!(e.contains("Xout_n has fingers of") && e.contains("1080 to 1760"), "{w}: {e}");
    }
    let e = refused(&["out_p.w=3.80u"]);
    assert!(e.contains("Xout_p has fingers of 950 nm") && e.contains("up to 940 nm"), "{e}");
    let e = refused(&["out_p.ng=3", "out_p.w=2.82u"]);
    assert!(e.contains("one PMOS finger over each NMOS finger"), "{e}");
    let e = refused(&["out_p.l=1.00u"]);
    assert!(e.contains("drift") && e.contains("Gat_a"), "{e}");
    let e = refused(&["mid_n.ng=2", "mid_n.w=2.16u"]);
    assert!(e.contains("one finger each"), "{e}");
}

/// The first inverter shares its source column with the output inverter; beside a narrower
/// neighbour an Activ ends Gat_d short of the neighbour's gate, in either row.
#[test]
fn unequal_fingers_on_the_shared_source_step_their_activ() {
    for sets in [["mid_n.w=1.76u"], ["out_n.w=7.04u"], ["mid_p.w=0.30u"], ["out_p.w=1.20u"]] {
        let ctx = with(&sets);
        let t = &ctx.tpl;
        let c = generate(&ctx, "ls_lh_cc_x4").unwrap_or_else(|e| panic!("{sets:?}: {e}")).pop().unwrap();
        assert_eq!(conform::breaches(&c, t), Vec::<String>::new(), "{sets:?}");
        let activ: Vec<Rect> = c.on_layer("Activ.drawing").map(|s| s.bbox()).collect();
        for row in [activ.iter().filter(|a| a.y0 == t.nactiv_y0).copied().collect::<Vec<Rect>>(), activ.iter().filter(|a| a.y1 == t.pactiv_y1).copied().collect()] {
            for gate in c.on_layer("GatPoly.drawing").map(|s| s.bbox()) {
                let Some(own) = row.iter().find(|a| a.x0 < gate.x1 && gate.x0 < a.x1 && a.y0 < gate.y1 && gate.y0 < a.y1) else { continue };
                for a in row.iter().filter(|a| a.height() > own.height()) {
                    let gap = (a.x0 - gate.x1).max(gate.x0 - a.x1);
                    assert!(gap <= 0 || gap >= t.rules.poly_to_activ, "{sets:?}: gate {gate:?} {gap} nm from {a:?}");
                }
            }
        }
    }
}

/// The area goal of ls_lh_cm_x1, 66.6 um2, holds at every corner of the mirror sweep.
#[test]
fn ls_lh_cm_x1_keeps_the_template_within_its_area_goal() {
    for sets in [vec![], vec!["m2.w=0.90u"], vec!["m1.w=0.45u", "m2.w=0.30u"], vec!["m3.l=0.80u"]] {
        let ctx = with(&sets);
        let c = generate(&ctx, "ls_lh_cm_x1").unwrap_or_else(|e| panic!("{sets:?}: {e}")).pop().unwrap();
        assert_eq!(conform::breaches(&c, &ctx.tpl), Vec::<String>::new(), "{sets:?}");
        assert!(c.width * c.height <= 66_600_000, "{sets:?}: {} nm wide", c.width);
    }
}

#[test]
fn ls_lh_cm_x1_draws_pull_downs_of_one_to_three_fingers() {
    for (m3, m4) in [(1, 2), (2, 1), (2, 2), (3, 3)] {
        let sets = [format!("m3.w={}u", m3 as f64 * 1.5), format!("m3.ng={m3}"), format!("m4.w={}u", m4 as f64 * 1.5), format!("m4.ng={m4}")];
        let sets: Vec<&str> = sets.iter().map(|s| s.as_str()).collect();
        let ctx = with(&sets);
        let c = generate(&ctx, "ls_lh_cm_x1").unwrap_or_else(|e| panic!("{sets:?}: {e}")).pop().unwrap();
        assert_eq!(conform::breaches(&c, &ctx.tpl), Vec::<String>::new(), "{sets:?}");
    }
    let e = generate(&with(&["m2.ng=2", "m2.w=1.20u"]), "ls_lh_cm_x1").unwrap_err();
    assert!(e.0.contains("m1 and m2 in one"), "{e}");
}

/// A cell drawn from its schematic as edited by `edit`, in a folder of its own.
fn edited(cell: &str, folder: &str, edit: impl Fn(&str) -> String) -> Result<Vec<Cell>> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let text = std::fs::read_to_string(root.join(format!("cells/{cell}.spice"))).unwrap();
    let edited = edit(&text);
    assert_ne!(edited, text);
    let dir = std::env::temp_dir().join(format!("drcells_{folder}_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join(format!("{cell}.spice")), edited).unwrap();
    let drawn = generate(&Ctx::new(Tech::load(&root.join("tech/sg13g2.toml")).unwrap(), dir.clone(), vec![]).unwrap(), cell);
    std::fs::remove_dir_all(&dir).unwrap();
    drawn
}

fn mirror_edited(folder: &str, edit: impl Fn(&str) -> String) -> Result<Vec<Cell>> {
    edited("ls_lh_cm_x1", folder, edit)
}

#[test]
fn a_mirror_whose_diode_gate_is_not_its_drain_is_refused() {
    let e = mirror_edited("cm_diode", |text| text.replace("Xm1 D D VDDH", "Xm1 D O VDDH")).unwrap_err();
    assert!(e.0.contains("Xm1 is the mirror's diode") && e.0.contains("gate O"), "{e}");
    let e = mirror_edited("cm_gate", |text| text.replace("Xm2 O D VDDH", "Xm2 O A_N VDDH")).unwrap_err();
    assert!(e.0.contains("Xm2 has its gate on A_N"), "{e}");
}

#[test]
fn keepers_in_the_mirror_are_refused() {
    let keeper = "Xk1 O D VSS VSS sg13_hv_nmos w=0.30u l=0.45u ng=1\n.ends ls_lh_cm_x1";
    let e = mirror_edited("cm_keepers", |text| text.replace(".ends ls_lh_cm_x1", keeper)).unwrap_err();
    assert!(e.0.contains("without keepers") && e.0.contains("Xk1"), "{e}");
}

#[test]
fn an_unknown_cell_is_refused() {
    assert!(generate(&ctx(), "nokit_inv").unwrap_err().0.contains("no generator"));
}

// NARROW NMOS FINGERS

/// Each stage that draws narrow fingers, with the sets that give its NMOS fingers of `w` um.
fn narrow_stages(w: f64) -> Vec<(&'static str, Vec<String>)> {
    let um = |x: f64| format!("{:.3}u", x);
    vec![
        ("hv_inv_x1", vec![format!("mn.w={}", um(w))]),
        ("ls_lh_cc_x1", vec![format!("out_n.w={}", um(w))]),
        ("ls_lh_cr_x1", vec![format!("out_n.w={}", um(w))]),
        ("ls_lh_cm_x1", vec![format!("out_n.w={}", um(w))]),
        ("ls_lh_cc_x4", vec![format!("mid_n.w={}", um(w))]),
        ("ls_lh_cc_x4", vec![format!("out_n.w={}", um(4.0 * w))]),
        ("hv_buf_x2", vec![format!("mid_n.w={}", um(w)), format!("out_n.w={}", um(2.0 * w))]),
    ]
}

fn drawn_with(cell: &str, sets: &[String]) -> Result<Cell> {
    let sets: Vec<&str> = sets.iter().map(|s| s.as_str()).collect();
    let ctx = with(&sets);
    let c = generate(&ctx, cell)?.pop().unwrap();
    assert_eq!(conform::breaches(&c, &ctx.tpl), Vec::<String>::new(), "{cell} {sets:?}");
    Ok(c)
}

#[test]
fn a_finger_one_step_under_the_kits_least_width_is_refused() {
    let least = ctx().tech.device_nm("sg13_hv_nmos_w_min").unwrap();
    assert_eq!(least, 300);
    for (cell, sets) in narrow_stages(0.30) {
        drawn_with(cell, &sets).unwrap_or_else(|e| panic!("{cell} {sets:?}: {e}"));
    }
    for (cell, sets) in narrow_stages(0.295) {
        let e = drawn_with(cell, &sets).unwrap_err();
        assert!(e.0.contains("fingers of 295 nm") && e.0.contains("least 300 nm for sg13_hv_nmos"), "{cell} {sets:?}: {e}");
        let device = sets[0].split('.').next().unwrap();
        assert!(e.0.contains(&format!("X{device}")), "{cell} {sets:?}: {e}");
    }
}

/// Up to 0.98 um a finger lies above the VDDL band, from 1.08 um across it; between, neither form fits.
#[test]
fn a_finger_between_the_two_forms_is_refused_and_each_forms_end_is_drawn() {
    for w in [0.98, 1.08, 1.76] {
        for (cell, sets) in narrow_stages(w) {
            drawn_with(cell, &sets).unwrap_or_else(|e| panic!("{cell} {sets:?}: {e}"));
        }
    }
    for (w, nm) in [(0.985, 985), (1.075, 1075)] {
        for (cell, sets) in narrow_stages(w) {
            let e = drawn_with(cell, &sets).unwrap_err();
            let device = sets[0].split('.').next().unwrap();
            assert!(e.0.contains(&format!("X{device} has fingers of {nm} nm")), "{cell} {sets:?}: {e}");
            assert!(e.0.contains("300 to 980 nm above the VDDL band") && e.0.contains("1080 to 1760 nm across it"), "{cell} {sets:?}: {e}");
        }
    }
}

/// Activ of a stepped source column: from the row's N+ edge up to a narrow channel.
fn steps(c: &Cell, t: &template::Template) -> Vec<Rect> {
    let narrow_y0 = t.keepout.1 - t.rules.act_enc_cnt;
    c.on_layer("Activ.drawing").map(|s| s.bbox()).filter(|a| a.y0 == t.nactiv_y0 && a.y1 == narrow_y0).collect()
}

fn apart(a: &Rect, b: &Rect) -> f64 {
    let dx = (b.x0 - a.x1).max(a.x0 - b.x1).max(0);
    let dy = (b.y0 - a.y1).max(a.y0 - b.y1).max(0);
    ((dx * dx + dy * dy) as f64).sqrt()
}

/// In cells whose narrow fingers stand alone, each step keeps Gat_d from every gate, holds its
/// contacts Cnt_c inside and below the VDDL band, and meets a channel above.
#[test]
fn a_stepped_source_keeps_gat_d_from_the_gates_and_cnt_c_around_its_contacts() {
    let mut cells = vec![];
    for w in [0.30, 0.65, 0.98] {
        for (cell, sets) in narrow_stages(w).into_iter().filter(|(cell, sets)| *cell != "ls_lh_cc_x4" || sets[0].starts_with("out_n")) {
            cells.push(drawn_with(cell, &sets).unwrap());
        }
    }
    for name in NARROW_TEST_NAMES {
        cells.push(generate(&with(&["--cells-narrow"]), name).unwrap().pop().unwrap());
    }
    let t = ctx().tpl;
    let r = &t.rules;
    for c in &cells {
        let found = steps(c, &t);
        assert!(!found.is_empty(), "{}: no step", c.name);
        let activ: Vec<Rect> = c.on_layer("Activ.drawing").map(|s| s.bbox()).collect();
        for step in &found {
            for gate in c.on_layer("GatPoly.drawing").map(|s| s.bbox()) {
                assert!(apart(step, &gate) >= r.poly_to_activ as f64, "{}: gate {gate:?} {} nm from step {step:?}", c.name, apart(step, &gate));
            }
            let conts: Vec<Rect> = c.on_layer("Cont.drawing").map(|s| s.bbox()).filter(|k| apart(k, step) == 0.0).collect();
            assert!(!conts.is_empty(), "{}: step {step:?} holds no contact", c.name);
            for k in conts {
                let inside = k.x0 - step.x0 >= r.act_enc_cnt && step.x1 - k.x1 >= r.act_enc_cnt && k.y0 - step.y0 >= r.act_enc_cnt;
                assert!(inside && k.y1 <= t.keepout.0, "{}: contact {k:?} in step {step:?}", c.name);
            }
            let above = activ.iter().filter(|a| a.y0 == step.y1 && a.x0 <= step.x0 && step.x1 <= a.x1).count();
            assert!(above >= 1, "{}: step {step:?} meets no channel", c.name);
        }
    }
}

/// With the stepped source the NMOS gates move right; the PMOS gates move with them.
#[test]
fn narrow_inverters_keep_gate_over_gate() {
    let t = ctx().tpl;
    let over = |c: &Cell, n_fingers: usize| {
        let gates: Vec<Rect> = c.on_layer("GatPoly.drawing").map(|s| s.bbox()).collect();
        let mut n: Vec<Rect> = gates.iter().copied().filter(|g| g.y0 == t.keepout.1 - t.rules.act_enc_cnt - t.rules.endcap && g.width() == t.rules.hv_nmos_l).collect();
        let mut p: Vec<Rect> = gates.iter().copied().filter(|g| g.y1 == t.pactiv_y1 + t.rules.endcap).collect();
        n.sort_by_key(|g| g.x0);
        p.sort_by_key(|g| g.x0);
        assert_eq!(n.len(), n_fingers, "{}: {n:?}", c.name);
        for g in n {
            let above = p.iter().max_by_key(|q| g.x1.min(q.x1) - g.x0.max(q.x0)).unwrap();
            let overlap = g.x1.min(above.x1) - g.x0.max(above.x0);
            assert!(overlap >= t.rules.poly_width.max(300), "{}: NMOS gate {g:?} overlaps its PMOS gate by {overlap} nm", c.name);
            if n_fingers == 1 {
                assert_eq!(g.x0, above.x0, "{}", c.name);
            }
        }
    };
    for w in [0.30, 0.65, 0.98] {
        let um = format!("{w:.2}u");
        over(&drawn_with("hv_inv_x1", &[format!("mn.w={um}")]).unwrap(), 1);
        for cell in ["ls_lh_cc_x1", "ls_lh_cr_x1", "ls_lh_cm_x1"] {
            over(&drawn_with(cell, &[format!("out_n.w={um}")]).unwrap(), 1);
        }
        over(&drawn_with("ls_lh_cc_x4", &[format!("out_n.w={:.2}u", 4.0 * w), format!("mid_n.w={um}")]).unwrap(), 5);
        over(&drawn_with("hv_buf_x2", &[format!("out_n.w={:.2}u", 2.0 * w), format!("mid_n.w={um}")]).unwrap(), 3);
    }
    over(&generate(&with(&["--cells-narrow"]), "narrow_inv_least").unwrap().pop().unwrap(), 1);
}

/// After an m2 of two fingers the output NMOS shares m2's last source column; a narrow one stands
/// apart from it and its channel ends Gat_d past m2's last gate where it rises above m2's Activ.
#[test]
fn a_narrow_output_on_m2s_shared_column_keeps_gat_d_from_m2s_gate() {
    let t = ctx().tpl;
    for w in ["0.30u", "0.98u"] {
        for (cell, sets) in [
            ("ls_lh_cc_x1", ["m2.ng=2", "m2.w=3.00u", "m4.ng=2", "m4.w=3.00u"]),
            ("ls_lh_cm_x1", ["m3.ng=2", "m3.w=2.16u", "m4.ng=2", "m4.w=2.16u"]),
        ] {
            let mut sets: Vec<String> = sets.iter().map(|s| s.to_string()).collect();
            sets.push(format!("out_n.w={w}"));
            let c = drawn_with(cell, &sets).unwrap_or_else(|e| panic!("{cell} {sets:?}: {e}"));
            let activ: Vec<Rect> = c.on_layer("Activ.drawing").map(|s| s.bbox()).collect();
            let channel = *activ.iter().filter(|a| a.y0 == t.keepout.1 - t.rules.act_enc_cnt).max_by_key(|a| a.x0).unwrap();
            let m2 = *activ.iter().filter(|a| a.y0 == t.nactiv_y0 && a.x1 > channel.x0 && a.x0 < channel.x0).max_by_key(|a| a.x1).unwrap();
            for gate in c.on_layer("GatPoly.drawing").map(|s| s.bbox()).filter(|g| g.x1 <= channel.x0 && g.y0 < m2.y1) {
                let dx = channel.x0 - gate.x1;
                assert!(dx >= t.rules.poly_to_activ || channel.y1 <= m2.y1, "{cell} {w}: channel {channel:?} {dx} nm from gate {gate:?}");
            }
        }
    }
}

// LS_HL_X1

/// ls_hl_x1 drawn from its schematic with each line that starts with a key rewritten by its edit, in
/// a folder of its own.
fn hl_edited(folder: &str, edits: &[(&str, &str, &str)]) -> Result<Cell> {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let text = std::fs::read_to_string(root.join("cells/ls_hl_x1.spice")).unwrap();
    let lines: Vec<String> = text
        .lines()
        .map(|line| match edits.iter().find(|(key, _, _)| line.starts_with(key)) {
            Some((_, from, to)) => line.replace(from, to),
            None => line.to_string(),
        })
        .collect();
    let dir = std::env::temp_dir().join(format!("drcells_{folder}_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    std::fs::write(dir.join("ls_hl_x1.spice"), lines.join("\n")).unwrap();
    let drawn = generate(&Ctx::new(Tech::load(&root.join("tech/sg13g2.toml")).unwrap(), dir.clone(), vec![]).unwrap(), "ls_hl_x1");
    std::fs::remove_dir_all(&dir).unwrap();
    Ok(drawn?.pop().unwrap())
}

/// Whether the rectangles cover r whole.
fn covered(r: &Rect, by: &[Rect]) -> bool {
    let mut xs: Vec<i64> = by.iter().flat_map(|b| [b.x0, b.x1]).filter(|x| r.x0 < *x && *x < r.x1).chain([r.x0, r.x1]).collect();
    let mut ys: Vec<i64> = by.iter().flat_map(|b| [b.y0, b.y1]).filter(|y| r.y0 < *y && *y < r.y1).chain([r.y0, r.y1]).collect();
    xs.sort();
    ys.sort();
    xs.dedup();
    ys.dedup();
    xs.windows(2).all(|x| {
        ys.windows(2).all(|y| {
            let (cx, cy) = (x[0] + x[1], y[0] + y[1]);
            by.iter().any(|b| 2 * b.x0 <= cx && cx <= 2 * b.x1 && 2 * b.y0 <= cy && cy <= 2 * b.y1)
        })
    })
}

#[test]
fn an_in_p_finger_one_step_over_0_48_um_and_six_fingers_are_refused() {
    drawn_with("ls_hl_x1", &["in_p.w=2.40u".into(), "in_p.ng=5".into()]).unwrap();
    let e = drawn_with("ls_hl_x1", &["in_p.w=1.94u".into(), "in_p.ng=4".into()]).unwrap_err();
    assert!(e.0.contains("Xin_p has fingers of 485 nm") && e.0.contains("sg13_hv_pmos finger in the VDDL island is at most 480 nm"), "{e}");
    let e = drawn_with("ls_hl_x1", &["in_p.w=2.88u".into(), "in_p.ng=6".into()]).unwrap_err();
    assert!(e.0.contains("Xin_p has 6 fingers") && e.0.contains("one to 5"), "{e}");
}

/// in_n from the kit's least width through the gap between the row's two NMOS finger forms to
/// 1.76 um, out_n from 0.30 to 1.29 um, out_p from 0.30 to 1.10 um; one step past each end is
/// refused, naming the device and the bound.
#[test]
fn ls_hl_x1_draws_its_size_range_and_refuses_one_step_past_it() {
    for w in ["0.30u", "0.65u", "0.98u", "0.985u", "1.00u", "1.075u", "1.08u", "1.76u"] {
        drawn_with("ls_hl_x1", &[format!("in_n.w={w}")]).unwrap_or_else(|e| panic!("in_n {w}: {e}"));
    }
    for (device, least, most) in [("out_n", "0.30u", "1.29u"), ("out_p", "0.30u", "1.10u")] {
        for w in [least, "0.50u", "1.00u", most] {
            drawn_with("ls_hl_x1", &[format!("{device}.w={w}")]).unwrap_or_else(|e| panic!("{device} {w}: {e}"));
        }
    }
    for (set, says) in [
        ("in_n.w=0.295u", "Xin_n w = 295 nm; the generator draws a sg13_hv_nmos in_n from 300 to 1760 nm"),
        ("in_n.w=1.765u", "Xin_n w = 1765 nm; the generator draws a sg13_hv_nmos in_n from 300 to 1760 nm"),
        ("out_n.w=0.295u", "Xout_n w = 295 nm; the generator draws it from 300 to 1290 nm"),
        ("out_n.w=1.295u", "Xout_n w = 1295 nm; the generator draws it from 300 to 1290 nm"),
        ("out_p.w=0.295u", "Xout_p w = 295 nm; the island draws it from 300 to 1100 nm"),
        ("out_p.w=1.105u", "Xout_p w = 1105 nm; the island draws it from 300 to 1100 nm"),
        ("in_n.ng=2", "Xin_n has 2 fingers; the generator draws it in one"),
    ] {
        let e = drawn_with("ls_hl_x1", &[set.to_string()]).unwrap_err();
        assert!(e.0.contains(says), "{set}: {e}");
    }
}

/// The cell is as wide as the island column and the band's side remnants need, to the next site,
/// the island starting NW_b1 from the left remnant: 17, 19, 21, 22 and 24 sites for one to five
/// fingers of in_p.
#[test]
fn ls_hl_x1_is_as_narrow_as_its_island_column() {
    let t = ctx().tpl;
    for (fingers, sites) in [(1, 17), (2, 19), (3, 21), (4, 22), (5, 24)] {
        let sets = [format!("in_p.w={:.2}u", 0.48 * fingers as f64), format!("in_p.ng={fingers}"), "in_p.l=0.40u".into(), "in_n.w=0.65u".into(), "in_n.l=0.45u".into(), "out_p.l=0.13u".into()];
        let c = drawn_with("ls_hl_x1", &sets).unwrap_or_else(|e| panic!("{fingers} fingers: {e}"));
        let island = c.on_layer("NWell.drawing").map(|s| s.bbox()).find(|r| r.y0 < t.nwell_y0).unwrap();
        assert_eq!(island.x0, t.remnant + t.nw_b1, "{fingers} fingers");
        let least = island.x1 + t.nw_b1 + t.remnant;
        assert_eq!(c.width, (least + t.site - 1) / t.site * t.site, "{fingers} fingers");
        assert_eq!(c.width, sites * t.site, "{fingers} fingers");
    }
}

/// Each input device stands in the oxide its model names, the output stage always in a hole: a
/// thin channel keeps TGO_d from all ThickGateOx, a thick device's Activ lies TGO_a inside it. A thin
/// in_n beside a thick in_p takes a hole of its own.
#[test]
fn ls_hl_x1_draws_each_input_device_in_the_oxide_its_model_names() {
    let t = ctx().tpl;
    let r = &t.rules;
    for (folder, in_n, in_p, holes) in [
        ("hl_hv", "sg13_hv_nmos", "sg13_hv_pmos", 1),
        ("hl_lv", "sg13_lv_nmos", "sg13_lv_pmos", 1),
        ("hl_lv_n", "sg13_lv_nmos", "sg13_hv_pmos", 2),
        ("hl_lv_p", "sg13_hv_nmos", "sg13_lv_pmos", 1),
    ] {
        let edits = [("Xin_n ", "sg13_hv_nmos", in_n), ("Xin_p ", "sg13_hv_pmos", in_p)];
        let c = hl_edited(folder, &edits).unwrap_or_else(|e| panic!("{in_n} {in_p}: {e}"));
        assert_eq!(conform::breaches(&c, &t), Vec::<String>::new(), "{in_n} {in_p}");
        let oxide: Vec<Rect> = c.on_layer("ThickGateOx.drawing").map(|s| s.bbox()).collect();
        assert_eq!(oxide.len(), 1 + 3 * holes, "{in_n} {in_p}: {oxide:?}");
        let activ: Vec<Rect> = c.on_layer("Activ.drawing").map(|s| s.bbox()).collect();
        let (mut thick, mut thin) = (0, 0);
        for gate in c.on_layer("GatPoly.drawing").map(|s| s.bbox()) {
            let Some(own) = activ.iter().find(|a| a.x0 < gate.x0 && gate.x1 < a.x1 && gate.y0 < a.y0 && a.y1 < gate.y1) else { continue };
            let channel = Rect::new(gate.x0, own.y0, gate.x1, own.y1);
            let apart = channel.grown(r.tgo_to_gate);
            if oxide.iter().all(|o| o.x1 <= apart.x0 || apart.x1 <= o.x0 || o.y1 <= apart.y0 || apart.y1 <= o.y0) {
                thin += 1;
            } else {
                assert!(covered(&own.grown(r.tgo_enc_activ), &oxide), "{in_n} {in_p}: {own:?} neither thin nor under ThickGateOx");
                thick += 1;
            }
        }
        let fingers = ctx().schematic("ls_hl_x1").unwrap().device("in_p").unwrap().ng;
        let thin_in = (in_n.contains("lv") as i64) + fingers * (in_p.contains("lv") as i64);
        assert_eq!((thick, thin), (1 + fingers - thin_in, 2 + thin_in), "{in_n} {in_p}");
    }
}
