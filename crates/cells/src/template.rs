use geom::{fail, Cell, Direction, Label, Point, PortUse, Rect, Result, Tech};

/// Kit rule values the generators draw with, in nm.
#[derive(Debug, Clone)]
pub struct Rules {
    pub cnt: i64,            // Cnt_a
    pub cnt_space: i64,      // Cnt_b
    pub act_enc_cnt: i64,    // Cnt_c
    pub poly_enc_cnt: i64,   // Cnt_d
    pub polycnt_to_act: i64, // Cnt_e
    pub cnt_to_gate: i64,    // Cnt_f
    pub endcap: i64,         // Gat_c
    pub poly_space: i64,     // Gat_b
    pub act_space: i64,      // Act_b
    pub m1_endcap: i64,      // M1_c1
    pub m1_width: i64,       // M1_a
    pub m1_space: i64,       // M1_b
    pub v1: i64,             // V1_a
    pub v1_enc: i64,         // V1_c
    pub hv_nmos_l: i64,      // Gat_a3
    pub hv_pmos_l: i64,      // Gat_a4
    pub lv_nmos_l: i64,      // Gat_a1
    pub lv_pmos_l: i64,      // Gat_a2
    pub hv_nmos_w: i64,      // sg13_hv_nmos_w_min
    pub hv_pmos_w: i64,      // sg13_hv_pmos_w_min
    pub lv_nmos_w: i64,      // sg13_lv_nmos_w_min
    pub lv_pmos_w: i64,      // sg13_lv_pmos_w_min
    pub nwell_width: i64,    // NW_a
    pub act_area: i64,       // Act_d, nm2
    pub psd_enc_p: i64,      // pSD_c
    pub psd_to_ntie: i64,    // pSD_d1
    pub psd_enc_hv_gate: i64, // pSD_i1
    pub psd_enc_lv_gate: i64, // pSD_i
    pub nwell_enc_hv_p: i64, // NW_c1
    pub nwell_enc_lv_p: i64, // NW_c
    pub nwell_enc_hv_tie: i64, // NW_e1
    pub nwell_enc_lv_tie: i64, // NW_e
    pub tgo_enc_activ: i64,  // TGO_a
    pub tgo_to_activ: i64,   // TGO_b
    pub tgo_to_gate: i64,    // TGO_d
    pub act_extension: i64,  // Act_c
    pub poly_width: i64,     // Gat_a
    pub poly_to_activ: i64,  // Gat_d
    pub psd_space: i64,      // pSD_b
    pub psd_width: i64,      // pSD_a
    pub psd_to_nactiv: i64,  // pSD_d
    pub psd_to_hv_ngate: i64, // pSD_j1
    pub nwell_to_nactiv: i64, // NW_d1
    pub nwell_to_lv_nactiv: i64, // NW_d
    pub tgo_width: i64,      // TGO_f
}

impl Rules {
    pub fn from(tech: &Tech) -> Result<Rules> {
        Ok(Rules {
            cnt: tech.rule_nm("Cnt_a")?,
            cnt_space: tech.rule_nm("Cnt_b")?,
            act_enc_cnt: tech.rule_nm("Cnt_c")?,
            poly_enc_cnt: tech.rule_nm("Cnt_d")?,
            polycnt_to_act: tech.rule_nm("Cnt_e")?,
            cnt_to_gate: tech.rule_nm("Cnt_f")?,
            endcap: tech.rule_nm("Gat_c")?,
            poly_space: tech.rule_nm("Gat_b")?,
            act_space: tech.rule_nm("Act_b")?,
            m1_endcap: tech.rule_nm("M1_c1")?,
            m1_width: tech.rule_nm("M1_a")?,
            m1_space: tech.rule_nm("M1_b")?,
            v1: tech.rule_nm("V1_a")?,
            v1_enc: tech.rule_nm("V1_c")?,
            hv_nmos_l: tech.rule_nm("Gat_a3")?,
            hv_pmos_l: tech.rule_nm("Gat_a4")?,
            lv_nmos_l: tech.rule_nm("Gat_a1")?,
            lv_pmos_l: tech.rule_nm("Gat_a2")?,
            hv_nmos_w: tech.device_nm("sg13_hv_nmos_w_min")?,
            hv_pmos_w: tech.device_nm("sg13_hv_pmos_w_min")?,
            lv_nmos_w: tech.device_nm("sg13_lv_nmos_w_min")?,
            lv_pmos_w: tech.device_nm("sg13_lv_pmos_w_min")?,
            nwell_width: tech.rule_nm("NW_a")?,
            act_area: (tech.rule("Act_d")? * 1e6).round() as i64,
            psd_enc_p: tech.rule_nm("pSD_c")?,
            psd_to_ntie: tech.rule_nm("pSD_d1")?,
            psd_enc_hv_gate: tech.rule_nm("pSD_i1")?,
            psd_enc_lv_gate: tech.rule_nm("pSD_i")?,
            nwell_enc_hv_p: tech.rule_nm("NW_c1")?,
            nwell_enc_lv_p: tech.rule_nm("NW_c")?,
            nwell_enc_hv_tie: tech.rule_nm("NW_e1")?,
            nwell_enc_lv_tie: tech.rule_nm("NW_e")?,
            tgo_enc_activ: tech.rule_nm("TGO_a")?,
            tgo_to_activ: tech.rule_nm("TGO_b")?,
            tgo_to_gate: tech.rule_nm("TGO_d")?,
            act_extension: tech.rule_nm("Act_c")?,
            poly_width: tech.rule_nm("Gat_a")?,
            poly_to_activ: tech.rule_nm("Gat_d")?,
            psd_space: tech.rule_nm("pSD_b")?,
            psd_width: tech.rule_nm("pSD_a")?,
            psd_to_nactiv: tech.rule_nm("pSD_d")?,
            psd_to_hv_ngate: tech.rule_nm("pSD_j1")?,
            nwell_to_nactiv: tech.rule_nm("NW_d1")?,
            nwell_to_lv_nactiv: tech.rule_nm("NW_d")?,
            tgo_width: tech.rule_nm("TGO_f")?,
        })
    }
}

/// Round up to the 5 nm grid.
pub fn up5(v: i64) -> i64 {
    (v + 4).div_euclid(5) * 5
}

/// The template's edges in nm, for a cell of height h with VSS at y = 0 and VDDH at y = h.
#[derive(Debug, Clone)]
pub struct Template {
    pub h: i64,
    pub site: i64,
    pub rail_w: i64,
    pub m1_pitch: i64,
    pub m2_pitch: i64,
    pub m2_offset: i64,
    pub vddl: (i64, i64),
    pub keepout: (i64, i64),
    pub pin_tracks: (i64, i64),
    pub pin_crossings: i64,
    pub nwell_y0: i64,
    pub nwell_side: i64,
    pub e_nw: i64,
    pub psd: (i64, i64),
    pub tgo_overhang: i64,
    /// N+ Activ starts here or higher (template nactiv_vss).
    pub nactiv_y0: i64,
    /// N+ Activ ends here or lower: NW_d1 below the VDDH band.
    pub nactiv_y1: i64,
    /// P+ Activ in the band starts here or higher: NW_c1 inside the band.
    pub pactiv_y0: i64,
    /// PMOS gates end here or lower: pSD_i1 inside the pSD band.
    pub pactiv_y1: i64,
    /// P+ Activ in the band keeps NW_c1 from the band's side edges, at -nwell_side and w + nwell_side.
    pub pactiv_side: i64,
    /// hv_tap's substrate tie: pSD from here (pSD_b / 2 from the VSS edge, so facing ties merge or keep pSD_b).
    pub ptap_psd_y0: i64,
    pub psd_enc_ptap: i64,
    /// NWell tie below the VDDH edge: pSD_d1 above the pSD band.
    pub ntie_y0: i64,
    /// NW_b1: PWell between NWell of different nets, VDDL islands against the VDDH band.
    pub nw_b1: i64,
    /// A VDDL island lies in y from island_y0 (NW_b1 / 2 above the VSS edge, for the facing row's
    /// island) to island_y1 (NW_b1 below the flipped row's band above).
    pub island_y0: i64,
    pub island_y1: i64,
    /// The inner edge of the band left at a side edge beside an island column: NW_a wide with the
    /// overhang.
    pub remnant: i64,
    pub rules: Rules,
}

impl Template {
    pub fn from(tech: &Tech) -> Result<Template> {
        let rules = Rules::from(tech)?;
        let m1_pitch = tech.tpl("m1_pitch")?;
        let h = m1_pitch * tech.tpl_count("tracks")?;
        let vddl_center = m1_pitch * tech.tpl_count("vddl_track")?;
        let vddl_w = tech.tpl("vddl_width")?;
        let vddl = (vddl_center - vddl_w / 2, vddl_center + vddl_w / 2);
        let nwell_y0 = tech.tpl("nwell_y0")?;
        let psd = (tech.tpl("psd_y0")?, tech.tpl("psd_y1")?);
        let t = Template {
            h,
            site: tech.tpl("site_width")?,
            rail_w: tech.tpl("rail_width")?,
            m1_pitch,
            m2_pitch: tech.tpl("m2_pitch")?,
            m2_offset: tech.tpl("m2_offset")?,
            vddl,
            keepout: (vddl.0 - rules.m1_space, vddl.1 + rules.m1_space),
            pin_tracks: (tech.tpl_count("pin_track_first")?, tech.tpl_count("pin_track_last")?),
            pin_crossings: tech.tpl_count("pin_crossings")?,
            nwell_y0,
            nwell_side: tech.tpl("nwell_side")?,
            e_nw: tech.tpl("e_nw")?,
            psd,
            tgo_overhang: tech.tpl("tgo_overhang")?,
            nactiv_y0: tech.tpl("nactiv_vss")?,
            nactiv_y1: nwell_y0 - tech.rule_nm("NW_d1")?,
            pactiv_y0: nwell_y0 + tech.rule_nm("NW_c1")?,
            pactiv_y1: psd.1 - tech.rule_nm("pSD_i1")?,
            pactiv_side: tech.rule_nm("NW_c1")? - tech.tpl("nwell_side")?,
            ptap_psd_y0: up5(tech.rule_nm("pSD_b")? / 2),
            psd_enc_ptap: tech.rule_nm("pSD_c1")?,
            ntie_y0: psd.1 + tech.rule_nm("pSD_d1")?,
            nw_b1: tech.rule_nm("NW_b1")?,
            island_y0: up5(tech.rule_nm("NW_b1")? / 2),
            island_y1: h - tech.tpl("e_nw")? - tech.rule_nm("NW_b1")?,
            remnant: tech.rule_nm("NW_a")? - tech.tpl("nwell_side")?,
            rules,
        };
        Ok(t)
    }

    /// Whether a Metal1 rectangle that is not VDDL keeps out of the VDDL track's band.
    pub fn clear_of_vddl(&self, r: &Rect) -> bool {
        !r.overlaps_y(self.keepout.0, self.keepout.1)
    }

    /// Half the width of a Via1 landing on Metal1: V1_a with V1_c on both sides.
    pub fn landing(&self) -> i64 {
        up5(self.rules.v1 / 2 + self.rules.v1_enc)
    }

    /// The Metal2 track nearest to x, counted from the cell's left edge.
    pub fn track_near(&self, x: i64) -> i64 {
        let j = ((x - self.m2_offset) as f64 / self.m2_pitch as f64).round().max(0.0) as i64;
        self.m2_offset + j * self.m2_pitch
    }

    /// Metal2 track x positions inside a cell of width w.
    pub fn m2_tracks(&self, w: i64) -> Vec<i64> {
        (0..).map(|j| self.m2_offset + j * self.m2_pitch).take_while(|x| *x < w).collect()
    }

    /// Metal1 track y positions that signal pins may use.
    pub fn pin_track_ys(&self) -> Vec<i64> {
        (self.pin_tracks.0..=self.pin_tracks.1).map(|k| k * self.m1_pitch).collect()
    }

    /// Rails, wells, implant band, oxide and the outline of a row cell of width w. Every cell draws
    /// this, so that any two abut: the bands meet at the side edges and the rails join.
    pub fn frame(&self, cell: &mut Cell) -> Result<()> {
        self.frame_with(cell, None, None, None)
    }

    /// The frame of a cell with a VDDL island: the VDDH band cut over the island column (x0, x1) up
    /// to H - e_nw, with the strip above it kept across the column, ThickGateOx open over `hole`,
    /// and the pSD band notched from its lower edge up to the top of `notch` over N+ Activ.
    pub fn frame_with(&self, cell: &mut Cell, column: Option<(i64, i64)>, hole: Option<Rect>, notch: Option<Rect>) -> Result<()> {
        let holes: Vec<Rect> = hole.into_iter().collect();
        self.frame_holes(cell, column, &holes, notch)
    }

    /// The frame of `frame_with` with ThickGateOx open over each of `holes`, which stand apart in x,
    /// left to right.
    pub fn frame_holes(&self, cell: &mut Cell, column: Option<(i64, i64)>, holes: &[Rect], notch: Option<Rect>) -> Result<()> {
        let w = cell.width;
        if w % self.site != 0 {
            return fail!("{}: width {w} nm is not a whole number of sites", cell.name);
        }
        for (net, usage) in [("VDDH", PortUse::Power), ("VSS", PortUse::Ground)] {
            if !cell.is_port(net) {
                cell.port(net, Direction::Inout, usage);
            }
        }
        let half = self.rail_w / 2;
        cell.metal("VSS", "Metal1", Rect::new(0, -half, w, half));
        cell.metal("VDDH", "Metal1", Rect::new(0, self.h - half, w, self.h + half));
        cell.label("VSS", "Metal1", Point::new(w / 2, 0))?;
        cell.label("VDDH", "Metal1", Point::new(w / 2, self.h))?;
        let top = self.h + self.e_nw;
        match column {
            None => cell.rect("NWell.drawing", Rect::new(-self.nwell_side, self.nwell_y0, w + self.nwell_side, top)),
            Some((x0, x1)) => {
                let least = self.rules.nwell_width;
                if x0 + self.nwell_side < least || w + self.nwell_side - x1 < least || x0 >= x1 {
                    return fail!("{}: the island column from x = {x0} to {x1} nm leaves a side of the band under NW_a", cell.name);
                }
                cell.rect("NWell.drawing", Rect::new(-self.nwell_side, self.nwell_y0, x0, top));
                cell.rect("NWell.drawing", Rect::new(x1, self.nwell_y0, w + self.nwell_side, top));
                cell.rect("NWell.drawing", Rect::new(x0, self.h - self.e_nw, x1, top));
            }
        }
        // The band is VDDH's body: name it, since the row's taps tie it and no tie lies in the cell
        cell.labels.push(Label { layer: "NWell.pin".into(), at: Point::new(w / 2, self.h), text: "VDDH".into() });
        match notch {
            None => cell.rect("pSD.drawing", Rect::new(0, self.psd.0, w, self.psd.1)),
            Some(n) => {
                let least = self.rules.psd_width;
                if n.x0 < least || w - n.x1 < least || self.psd.1 - n.y1 < least {
                    return fail!("{}: the pSD notch ({}, {}; {}, {}) nm leaves the band narrower than pSD_a", cell.name, n.x0, n.y0, n.x1, n.y1);
                }
                cell.rect("pSD.drawing", Rect::new(0, self.psd.0, n.x0, self.psd.1));
                cell.rect("pSD.drawing", Rect::new(n.x1, self.psd.0, w, self.psd.1));
                cell.rect("pSD.drawing", Rect::new(n.x0, n.y1, n.x1, self.psd.1));
            }
        }
        let o = self.tgo_overhang;
        let oxide = Rect::new(-o, -o, w + o, self.h + o);
        match holes {
            [] => cell.rect("ThickGateOx.drawing", oxide),
            [h] => {
                cell.rect("ThickGateOx.drawing", Rect::new(oxide.x0, oxide.y0, oxide.x1, h.y0));
                cell.rect("ThickGateOx.drawing", Rect::new(oxide.x0, h.y1, oxide.x1, oxide.y1));
                cell.rect("ThickGateOx.drawing", Rect::new(oxide.x0, h.y0, h.x0, h.y1));
                cell.rect("ThickGateOx.drawing", Rect::new(h.x1, h.y0, oxide.x1, h.y1));
            }
            _ => {
                if let Some(pair) = holes.windows(2).find(|p| p[1].x0 - p[0].x1 < self.rules.tgo_width) {
                    return fail!("{}: the ThickGateOx between holes at x = {} and {} nm is narrower than TGO_f", cell.name, pair[0].x1, pair[1].x0);
                }
                // Full-height columns beside the holes, the oxide under and over each
                let mut x = oxide.x0;
                for h in holes {
                    cell.rect("ThickGateOx.drawing", Rect::new(x, oxide.y0, h.x0, oxide.y1));
                    cell.rect("ThickGateOx.drawing", Rect::new(h.x0, oxide.y0, h.x1, h.y0));
                    cell.rect("ThickGateOx.drawing", Rect::new(h.x0, h.y1, h.x1, oxide.y1));
                    x = h.x1;
                }
                cell.rect("ThickGateOx.drawing", Rect::new(x, oxide.y0, oxide.x1, oxide.y1));
            }
        }
        cell.rect("prBoundary.boundary", Rect::new(0, 0, w, self.h));
        Ok(())
    }
}
