SHELL := /bin/bash
PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
DRCELLS := target/release/drcells
CONFIG := signoff/deltarail.toml
CELL ?=
# The rules the cell generators read; the rule table must hold each of them.
GENERATOR_RULES := grid,NW_a,NW_b1,NW_c,NW_c1,NW_d,NW_d1,NW_e,NW_e1,Act_c,Act_d,Gat_a,Gat_d,TGO_b,TGO_d,pSD_a,pSD_b,pSD_c,pSD_c1,pSD_d,pSD_d1,pSD_i,pSD_i1,pSD_j1,Act_b,Cnt_a,Cnt_b,Cnt_c,Cnt_d,Cnt_e,Cnt_f,Gat_a1,Gat_a2,Gat_a3,Gat_a4,Gat_b,Gat_c,M1_a,M1_b,M1_c1,V1_a,V1_c,TGO_a,TGO_f
RUST_SOURCES := Cargo.toml Cargo.lock $(shell find crates -name '*.rs' -o -name Cargo.toml)

.PHONY: all rules check-rules gds lef extract lib verilog views block picture sequence-bank study template-test narrow-test test cargo-test pytest signoff clean

all: check-rules gds lef extract lib block

$(DRCELLS): $(RUST_SOURCES)
	cargo build --release --locked

# Rewrites [layers], [devices] and [rules] of tech/sg13g2.toml from the kit; [template] is kept.
rules:
	$(PYTHON) tech/import_kit.py --require $(GENERATOR_RULES)

check-rules:
	$(PYTHON) tech/import_kit.py --check --require $(GENERATOR_RULES)

gds: $(DRCELLS)
	$(DRCELLS) gds $(CELL) --out build/gds

# Built LEF and Liberty go to build/lef and build/lib; `make views` copies them over the committed
# lef/ and lib/, which [[rebuilt]] compares.
lef: $(DRCELLS)
	$(DRCELLS) lef $(CELL) --out build/lef

views: lef lib
	cp build/lef/*.lef lef/
	cp build/lib/*.lib lib/
	$(MAKE) verilog

# The specify block of each Verilog view, from the committed typ Liberty; the function stays as written.
verilog:
	$(PYTHON) char/specify.py

# The netlist with parasitics that characterisation and the benches simulate: build/extracted/CELL.spice.
extract: gds
	signoff extract $(CONFIG) $(CELL)

# Liberty of every cell at every locked corner, from the extracted netlists; the run count goes to the log.
lib: extract lef
	set -o pipefail; $(PYTHON) char/characterise.py --lef build/lef --out build/lib | tee build/char.log

# The bank of shifters placed and routed on the committed LEF, then written to GDS with the cells' own.
KIT_LEF := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
BLOCK := shifter_bank
BLOCK_CELLS := hv_inv_x1 hv_buf_x2 hv_tie iso_lo_x1 hv_tap hv_fill ls_lh_cc_x1 ls_lh_cr_x1 ls_lh_cc_x4 ls_lh_cm_x1 ls_hl_x1
BLOCK_LEF := $(KIT_LEF) lef/deltarail_site.lef $(BLOCK_CELLS:%=lef/%.lef)
BLOCK_LIB := lib/deltarail_hv_typ_1p20V_3p30V_25C.lib
block: gds
	mkdir -p build/block
	BLOCK_NETLIST=block/$(BLOCK).v BLOCK_TOP=$(BLOCK) BLOCK_LEF="$(BLOCK_LEF)" BLOCK_LIB="$(BLOCK_LIB)" \
	    BLOCK_TABLE=tech/sg13g2.toml BLOCK_OUT=build/block \
	    openroad -exit -no_init -log build/block/flow.log block/flow.tcl > /dev/null
	$(PYTHON) block/def_to_gds.py build/block/$(BLOCK).def --table tech/sg13g2.toml --lef $(BLOCK_LEF) \
	    --gds $(BLOCK_CELLS:%=build/gds/%.gds) --out build/block/$(BLOCK).gds

picture: block
	$(PYTHON) block/picture.py build/block/$(BLOCK).gds --out build/block/$(BLOCK).png

# The bank through its power sequence at every locked corner, three at a time, each run with one
# ngspice thread in build/sequence/CORNER; then each corner's figures against the bank's locked rows.
# A run that fails leaves no figures, and the judge fails on them. It reads build/extracted/.
SEQUENCE_CORNERS = $(shell $(PYTHON) -c 'import sys; sys.path.insert(0, "study"); import kit; print(*kit.corners())')
sequence-bank:
	-$(MAKE) -k -j3 $(SEQUENCE_CORNERS:%=sequence-run-%)
	$(PYTHON) block/sequence.py --judge build/sequence

sequence-run-%:
	mkdir -p build/sequence/$*
	rm -f build/sequence/$*/figures
	$(PYTHON) block/sequence.py --corner $* --dir build/sequence/$* > build/sequence/$*/figures.part \
	    2> build/sequence/$*/log || { cat build/sequence/$*/log; exit 1; }
	mv build/sequence/$*/figures.part build/sequence/$*/figures

# Schematic sizing of the up-shifters at every locked corner, then the sweep of drawn, extracted
# variants against R and its plot; not in CI, its results are committed.
study: $(DRCELLS) gds lef
	$(PYTHON) study/size_shifters.py
	$(PYTHON) study/ratio_sweep.py
	$(PYTHON) study/mirror_sweep.py
	$(PYTHON) study/hl_probe.py
	$(PYTHON) study/plot_sweep.py
	$(PYTHON) study/plot_tradeoff.py

# The row template's check: both island test cells beside the template cells, drc and abutment only.
ISLAND_TESTS := island_lv_test island_hv_test
template-test: gds
	$(DRCELLS) gds $(ISLAND_TESTS) --cells tests/cases/island --out build/island_test
	$(DRCELLS) lef $(ISLAND_TESTS) --cells tests/cases/island --out build/island_test
	signoff run signoff/template_test.toml --only drc,abutment

# The narrow NMOS finger's check: its test cells beside every row cell kind, drc, abutment and lvs.
NARROW_TESTS := narrow_inv_least narrow_inv_mid narrow_buf_two
narrow-test: gds
	$(DRCELLS) gds $(NARROW_TESTS) --cells tests/cases/narrow --out build/narrow_test
	$(DRCELLS) lef $(NARROW_TESTS) --cells tests/cases/narrow --out build/narrow_test
	signoff run signoff/narrow_test.toml --only drc,abutment,lvs

test: cargo-test pytest all template-test narrow-test sequence-bank signoff

cargo-test:
	cargo test --release --locked

pytest: $(DRCELLS) extract
	DRCELLS=$(DRCELLS) $(PYTHON) -m pytest -q -p no:cacheprovider tests

# Sign-off, whole; then the list of what is not met, printed whole.
signoff: all
	@rc=0; signoff run $(CONFIG) || rc=$$?; \
	echo; echo "signoff/pending, whole:"; cat signoff/pending; exit $$rc

clean:
	rm -rf build
