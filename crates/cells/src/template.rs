use geom::{fail, Cell, Direction, Point, PortUse, Rect, Result, Tech};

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
            rules,
        };
        Ok(t)
    }

    /// Whether a Metal1 rectangle that is not VDDL keeps out of the VDDL track's band.
    pub fn clear_of_vddl(&self, r: &Rect) -> bool {
        !r.overlaps_y(self.keepout.0, self.keepout.1)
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
        let w = cell.width;
        if w % self.site != 0 {
            return fail!("{}: width {w} nm is not a whole number of sites", cell.name);
        }
        cell.port("VDDH", Direction::Inout, PortUse::Power);
        cell.port("VSS", Direction::Inout, PortUse::Ground);
        let half = self.rail_w / 2;
        cell.metal("VSS", "Metal1", Rect::new(0, -half, w, half));
        cell.metal("VDDH", "Metal1", Rect::new(0, self.h - half, w, self.h + half));
        cell.label("VSS", "Metal1", Point::new(w / 2, 0))?;
        cell.label("VDDH", "Metal1", Point::new(w / 2, self.h))?;
        cell.rect("NWell.drawing", Rect::new(-self.nwell_side, self.nwell_y0, w + self.nwell_side, self.h + self.e_nw));
        cell.rect("pSD.drawing", Rect::new(0, self.psd.0, w, self.psd.1));
        let o = self.tgo_overhang;
        cell.rect("ThickGateOx.drawing", Rect::new(-o, -o, w + o, self.h + o));
        cell.rect("prBoundary.boundary", Rect::new(0, 0, w, self.h));
        Ok(())
    }
}
