PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK
PYTHON ?= python3
KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
STDCELL_SPICE := $(KIT)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
STDCELL_TYP := $(KIT)/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist encoder layout layout-png extracted
all: netlist encoder layout extracted

netlist: $(NETLISTS)

# xschem exits 1 without a netlist when $HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	rm -f $@
	xschem --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -n -s -q -x -o build/xschem $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "no netlist for $*"; exit 1; }

encoder: build/encoder/encoder.spice build/encoder/encoder_cosim.vvp

build/encoder/encoder.json: rtl/encoder.sv flow/encoder_synth.tcl
	@mkdir -p build/encoder
	LIBERTY=$(STDCELL_TYP) TMPDIR=/tmp yosys -q -l build/encoder/synth.log -c flow/encoder_synth.tcl

build/encoder/encoder.spice: build/encoder/encoder.json python/spice_netlist.py
	$(PYTHON) python/spice_netlist.py $< $(STDCELL_SPICE) --top encoder --output $@

# the RTL for co-simulation in ngspice (d_cosim with Icarus)
build/encoder/encoder_cosim.vvp: rtl/encoder_cosim.sv rtl/encoder.sv
	@mkdir -p build/encoder
	iverilog -g2012 -s encoder_cosim -o $@ $^

# the DAC core, drawn by script from the kit's PCells, which KLayout generates on one thread
KLAYOUT := KLAYOUT_PATH=$(KIT)/libs.tech/klayout klayout -zz
layout: build/layout/dac_core.gds

build/layout/dac_core.gds: layout/dac_core.py
	@mkdir -p build/layout
	$(KLAYOUT) -r $< >build/layout.log 2>&1 || { cat build/layout.log; exit 1; }

# Magic's extraction of the core with its fingers merged back into schematic devices,
# which the whole-loop benches simulate as fast as the schematic
extracted: build/extracted/dac_core.merged.spice

build/extracted/dac_core.spice: build/layout/dac_core.gds build/xschem/dac_core.spice
	signoff extract signoff/dac.toml dac_core -D extracted= >build/extract.log 2>&1 || { cat build/extract.log; exit 1; }

build/extracted/dac_core.merged.spice: build/extracted/dac_core.spice python/merge_fingers.py
	$(PYTHON) python/merge_fingers.py $< --output $@

layout-png: build/layout/dac_core.gds layout/plot_layout.py
	$(KLAYOUT) -r layout/plot_layout.py

.PHONY: test pytest signoff sim clean
# both configurations side by side, each with its own log
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
test: all
	$(PYTHON) -m pytest -q
	@mkdir -p build/test
	@pids=""; for config in $(CONFIGS); do \
	  log=build/test/$$(basename $$config .toml).log; \
	  ( start=$$(date +%s); signoff run $$config >$$log 2>&1; status=$$?; \
	    echo "signoff run $$config: $$(( $$(date +%s) - start )) s of wall time" >>$$log; exit $$status ) & \
	  pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/test/$$(basename $$config .toml).log; done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

pytest:
	$(PYTHON) -m pytest -q

sim: all
	signoff sim signoff/cacfilteradc.toml tone --corner tt_1v20_25c
	$(PYTHON) python/plot_tone.py build/signoff/cacfilteradc.sim.tone/spec/tone/tt_1v20_25c build/tone_tt.png

clean:
	rm -rf build

# design-review runs, recorded in the Design review document; several hours of CPU in all
REVIEW := build/review
CONFIG := signoff/cacfilteradc.toml
ALL_CORNERS := tt_1v20_25c,ss_1v08_125c,ss_1v08_m40c,ff_1v32_m40c
REVIEW_RUNS := step codes ota_swing flash_corners flash_cm flash_tt flash_stiff comparator encoder_gates encoder_rtl encoder_delay tone_rs10k f0 crossed

.PHONY: review $(REVIEW_RUNS:%=review-%)
review: $(REVIEW_RUNS:%=review-%)
	@cat $(REVIEW)/*.log

review-step: all
	@mkdir -p $(REVIEW)
	signoff sim $(CONFIG) step --corner tt_1v20_25c --at input_dc=20u,-20u --out $(REVIEW)/step > $(REVIEW)/step.log 2>&1

review-codes: all
	@mkdir -p $(REVIEW)
	signoff sim $(CONFIG) codes --corner $(ALL_CORNERS) --out $(REVIEW)/codes > $(REVIEW)/codes.log 2>&1

review-ota_swing: all
	@mkdir -p $(REVIEW)
	signoff sim $(CONFIG) ota_swing --corner $(ALL_CORNERS) --out $(REVIEW)/ota_swing > $(REVIEW)/ota_swing.log 2>&1

review-flash_corners: all
	@mkdir -p $(REVIEW)
	signoff sim $(CONFIG) flash --corner $(ALL_CORNERS) --out $(REVIEW)/flash_corners > $(REVIEW)/flash_corners.log 2>&1

review-flash_cm: all
	@mkdir -p $(REVIEW)
	signoff sim $(CONFIG) flash --corner ss_1v08_m40c --samples 0 --at cmshift=-0.01,0.01 --out $(REVIEW)/flash_cm > $(REVIEW)/flash_cm.log 2>&1

# the real ladder without mismatch, for comparison with stiff taps
review-flash_tt: all
	@mkdir -p $(REVIEW)
	signoff sim $(CONFIG) flash --corner tt_1v20_25c --samples 0 --out $(REVIEW)/flash_tt > $(REVIEW)/flash_tt.log 2>&1

review-flash_stiff: all
	@mkdir -p $(REVIEW)
	signoff sim $(CONFIG) flash_stiff --corner tt_1v20_25c --samples 0 --out $(REVIEW)/flash_stiff > $(REVIEW)/flash_stiff.log 2>&1

# regeneration and output time at the smallest input step, at every corner
review-comparator: all
	@mkdir -p $(REVIEW)
	signoff sim $(CONFIG) comparator --corner $(ALL_CORNERS) --out $(REVIEW)/comparator > $(REVIEW)/comparator.log 2>&1

# the tone with the view of the encoder that CI does not use at each corner: the gate
# netlist at the three extreme corners, the co-simulated RTL at typical
review-encoder_gates: all
	@mkdir -p $(REVIEW)
	signoff sim $(CONFIG) tone --corner ss_1v08_125c,ss_1v08_m40c,ff_1v32_m40c --at encoder_gates=1 --out $(REVIEW)/encoder_gates > $(REVIEW)/encoder_gates.log 2>&1

review-encoder_rtl: all
	@mkdir -p $(REVIEW)
	signoff sim $(CONFIG) tone --corner tt_1v20_25c --at encoder_gates=0 --out $(REVIEW)/encoder_rtl > $(REVIEW)/encoder_rtl.log 2>&1

# the co-simulated encoder's clock-to-output delay run alone, at every corner
review-encoder_delay: all
	@mkdir -p $(REVIEW)
	signoff sim $(CONFIG) encoder_delay --corner $(ALL_CORNERS) --out $(REVIEW)/encoder_delay > $(REVIEW)/encoder_delay.log 2>&1

review-tone_rs10k: all
	@mkdir -p $(REVIEW)
	signoff sim $(CONFIG) tone --corner tt_1v20_25c --at source_r=10k --out $(REVIEW)/tone_rs10k > $(REVIEW)/tone_rs10k.log 2>&1

review-f0: all
	@mkdir -p $(REVIEW)
	signoff sim $(CONFIG) f0 --corner tt_1v20_25c --at tone_hz=1.4meg,3meg --at source_r=500,1k,2k --out $(REVIEW)/f0 > $(REVIEW)/f0.log 2>&1

# each block's shortest bench at the crossed corners of review/crossed.toml
review-crossed: all
	@mkdir -p $(REVIEW)
	signoff sim review/crossed.toml ota_loop startup dac_match flash noise --out $(REVIEW)/crossed > $(REVIEW)/crossed.log 2>&1
