PDK_ROOT  ?= /opt/pdk
FLOW_HOME ?= /opt/orfs/flow
export PDK_ROOT FLOW_HOME
YOSYS    ?= yosys

BUILD       := build

# the distribution's python is externally managed, so the pinned packages live in a virtual environment,
# and the benches that signoff starts as python3 find it first in PATH
VENV        := $(BUILD)/venv
VENV_READY  := $(VENV)/.installed
PYTHON      := $(CURDIR)/$(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY     := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE   := $(STDCELL)/spice/sg13g2_stdcell.spice
CTRL_PINS   := CLK RST_N EN TEST BIAS_EN WAKE SEL_PROBE SEL_TAP DIV_EN READY

.PHONY: all deps logic layout pictures rules test check oplist main clean
all: logic layout

# logic
LOGIC_BUILD := $(BUILD)/logic

logic: $(LOGIC_BUILD)/alap_ctrl.v $(LOGIC_BUILD)/alap_ctrl.spice

CTRL_SYNTH = \
	read_liberty -lib $(LIBERTY); \
	read_slang logic/alap_ctrl.sv; \
	hierarchy -check -top alap_ctrl; \
	synth -flatten -top alap_ctrl; \
	dfflibmap -liberty $(LIBERTY); \
	abc -liberty $(LIBERTY) -dont_use sg13g2_sighold; \
	opt_clean -purge; \
	hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	opt_clean -purge; \
	rename -enumerate; \
	check -assert; \
	tee -q -o $(LOGIC_BUILD)/alap_ctrl.stat stat -liberty $(LIBERTY); \
	write_verilog -noattr $(LOGIC_BUILD)/alap_ctrl.v; \
	write_json $(LOGIC_BUILD)/alap_ctrl.json

# abc writes its scratch files under TMPDIR
$(LOGIC_BUILD)/alap_ctrl.v $(LOGIC_BUILD)/alap_ctrl.json &: logic/alap_ctrl.sv
	@mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/alap_ctrl.log -p '$(CTRL_SYNTH)'

$(LOGIC_BUILD)/alap_ctrl.spice: $(LOGIC_BUILD)/alap_ctrl.json logic/netlist_spice.py | $(VENV_READY)
	$(PYTHON) logic/netlist_spice.py $< $(KIT_SPICE) --top alap_ctrl --pins $(CTRL_PINS) -o $@

# python packages of the measurement scripts, their tests and the plots
deps: $(VENV_READY)

$(VENV_READY): requirements.txt
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# layouts of the drawn blocks, each from its cells through the row module
LAYOUT_BUILD := $(BUILD)/layout
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH
CORE_CELLS   := cells/alap_core.spice cells/alap_vfollow.spice cells/alap_rgc_n.spice cells/alap_rgc_p.spice

BLOCKS       := alap_core alap_diamond alap_fbnet alap_insel alap_bias alap_lshift
MACRO_GDS    := $(LAYOUT_BUILD)/alap_macro.gds $(LAYOUT_BUILD)/alap_ana.gds
WELL_CELLS   := alap_diamond alap_macro alap_ana

layout: $(BLOCKS:%=$(LAYOUT_BUILD)/%.gds) $(MACRO_GDS) $(WELL_CELLS:%=$(LAYOUT_BUILD)/%.extracted.spice) \
	$(LAYOUT_BUILD)/alap_ana.lef

# each block from its own script, and the core also from the cells that it holds
$(BLOCKS:%=$(LAYOUT_BUILD)/%.gds): $(LAYOUT_BUILD)/%.gds: layout/%.py layout/rows.py cells/%.spice
	@mkdir -p $(LAYOUT_BUILD)
	klayout -zz -r layout/$*.py

$(LAYOUT_BUILD)/alap_core.gds: $(CORE_CELLS)

# lef abstracts of the drawn blocks, for the macros that place them, and of alap_ana, which a chip places
$(LAYOUT_BUILD)/%.lef: $(LAYOUT_BUILD)/%.gds cells/%.spice layout/lef.py layout/rows.py | $(VENV_READY)
	$(PYTHON) layout/lef.py $< --cell $* --schematic cells/$*.spice $(LEF_DIRECTIONS) -o $@

# the pad is alap_ana's one output; PROBE, VREF, IBIAS and the controls come in
$(LAYOUT_BUILD)/alap_ana.lef: LEF_DIRECTIONS := --direction OUT=OUTPUT \
	$(foreach pin,PROBE VREF IBIAS BIAS_EN_C WAKE_C SEL_PROBE_C SEL_TAP_C DIV_EN_C,--direction $(pin)=INPUT)

# both drawings of the macro, the open alap_macro and alap_ana that holds it with each pair joined
$(MACRO_GDS) &: layout/alap_macro.py layout/rows.py $(BLOCKS:%=$(LAYOUT_BUILD)/%.gds) \
		cells/alap_macro.spice cells/alap_ana.spice
	klayout -zz -r layout/alap_macro.py

# magic can't extract an isolated well, so the diamond and the macro that holds it are matched against
# their schematics without the isolbox devices, and each drawn well is added back to magic's netlist
# at its drawn size
$(WELL_CELLS:%=$(LAYOUT_BUILD)/%.extracted.spice): $(LAYOUT_BUILD)/%.extracted.spice: $(LAYOUT_BUILD)/%.gds \
		layout/isolbox.py layout/rows.py cells/%.spice | $(VENV_READY)
	$(PYTHON) layout/isolbox.py strip cells/$*.spice --cell $* --layout $< \
		-o $(LAYOUT_BUILD)/$*.magic.spice --config $(LAYOUT_BUILD)/$*.magic.toml
	signoff extract $(LAYOUT_BUILD)/$*.magic.toml $*
	$(PYTHON) layout/isolbox.py add $< $(BUILD)/extracted/$*.spice --cell $* \
		--schematic cells/$*.spice -o $@

# the kit's own LVS deck on the diamond and on both drawings of the macro, each of which must log a match,
# all of them even after one fails
# the deck joins an isolbox's NWell terminal to no drawn shape, so its netlist gives each one a net
# of its own, and isolbox.py check traces the ring's tap and its overlap with the nBuLay instead
WELLS_BUILD := $(BUILD)/lvs_wells
KIT_LVS     := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

.PHONY: lvs-wells
lvs-wells: $(WELL_CELLS:%=$(LAYOUT_BUILD)/%.gds) | $(VENV_READY)
	rm -rf $(WELLS_BUILD) && mkdir -p $(WELLS_BUILD)
	status=0; \
	for cell in $(WELL_CELLS); do \
		echo "$$cell:"; run=$(WELLS_BUILD)/$$cell; mkdir -p $$run; \
		$(PYTHON) layout/isolbox.py check $(LAYOUT_BUILD)/$$cell.gds --cell $$cell --schematic cells/$$cell.spice \
		&& $(PYTHON) layout/isolbox.py netlist cells/$$cell.spice --cell $$cell -o $$run/$$cell.cdl \
		&& { $(PYTHON) $(KIT_LVS) --layout=$(LAYOUT_BUILD)/$$cell.gds --netlist=$$run/$$cell.cdl --topcell=$$cell \
			--run_mode=deep --run_dir=$$run > $$run/run_lvs.txt 2>&1 || { tail -n 20 $$run/run_lvs.txt; false; }; } \
		&& $(PYTHON) layout/isolbox.py verdict $$run/$$cell.log || status=1; \
	done; exit $$status

# small pictures of the drawn blocks for the documents, plotted at full size, then halved in 32 colours
SHRINK = from PIL import Image; import sys; image = Image.open(sys.argv[1]).convert("RGB"); \
	image.resize((image.width // 2, image.height // 2), Image.BOX).quantize(colors=32).save(sys.argv[2], optimize=True)

pictures: layout deps
	@mkdir -p $(BUILD)/pictures
	for picture in core:alap_core diamond:alap_diamond fbnet:alap_fbnet insel:alap_insel bias:alap_bias lshift:alap_lshift macro:alap_ana; do \
		name=$${picture%%:*}; cell=$${picture#*:}; \
		GDS=$(LAYOUT_BUILD)/$$cell.gds PNG=$(BUILD)/pictures/layout_$$name.png klayout -zz -r layout/plot_layout.py \
		&& $(PYTHON) -c '$(SHRINK)' $(BUILD)/pictures/layout_$$name.png doc/layout_$$name.png || exit 1; \
	done

# the two kit rules that the project measures itself, on every drawn block, all of them even after one fails
DRAWN := $(BLOCKS) alap_macro alap_ana

rules: layout deps
	status=0; \
	for block in $(DRAWN); do \
		echo "$$block:"; $(PYTHON) layout/rules.py $(LAYOUT_BUILD)/$$block.gds --cell $$block || status=1; \
	done; exit $$status

# checks
test: logic deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# the tests and every configuration run side by side, each into its own log and run folder, and each runs
# whole even after another fails; the logs are printed in order, then the open items
CONFIGS   := alap alap_core alap_diamond alap_fbnet alap_insel alap_lshift alap_bias alap_macro
CHECK_LOG := $(BUILD)/check

check: logic layout deps rules lvs-wells
	@rm -rf $(CHECK_LOG) && mkdir -p $(CHECK_LOG)
	@started=$$(date +%s); status=0; jobs=""; \
	$(PYTHON) -m pytest -q -p no:cacheprovider tests > $(CHECK_LOG)/tests.log 2>&1 & jobs="$$jobs tests:$$!"; \
	for config in $(CONFIGS); do \
		signoff run signoff/$$config.toml > $(CHECK_LOG)/$$config.log 2>&1 & jobs="$$jobs $$config:$$!"; \
	done; \
	for job in $$jobs; do \
		wait $${job#*:} || status=1; \
		echo "== $${job%%:*}, done by $$(( $$(date +%s) - started )) s"; cat $(CHECK_LOG)/$${job%%:*}.log; \
	done; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# operating points at ss_cold, both ends of the input range
oplist: logic layout deps
	signoff sim signoff/alap.toml oplist --corner ss_cold --out $(BUILD)/oplist
	@cat $(BUILD)/oplist/spec/oplist/ss_cold/oplist.txt

# step, ac, supply rejection, wake and model at tt, with the datasheet's curves and the drawn blocks' pictures
# the plots are drawn even when a row is missed, and the run's status is kept
main: logic layout deps
	signoff sim signoff/alap.toml step ac psrr wake model --corner tt -j 4 --out $(BUILD)/main; status=$$?; \
	$(PYTHON) doc/plots.py $(BUILD)/main doc && $(MAKE) pictures && exit $$status

clean:
	rm -rf $(BUILD)

# runs outside CI, recorded in doc/crossings.md and doc/mismatch.md
# each keeps the simulation's status and prints its table even when a run fails or a row is missed
CROSSINGS_CORNERS := tt,ss_cold,ff_hot_lowv,ss_lowr_lowv,ff_highr_hot
CROSSINGS_BENCHES := dc testmode supply coreloss zres ac psrr stability
PATHS_CORNERS     := tt,ss_cold_lowr

.PHONY: crossings mismatch psrr-paths

# each block's shortest bench at the crossings of the specification's ranges
crossings: logic layout deps
	signoff sim sweeps/crossings.toml $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) -j 2 \
		--out $(BUILD)/crossings; status=$$?; \
	$(PYTHON) benches/run_table.py corners $(BUILD)/crossings --corners $(CROSSINGS_CORNERS) \
		> $(BUILD)/crossings/table.md; table=$$?; cat $(BUILD)/crossings/table.md; \
	[ $$status -eq 0 ] && [ $$table -eq 0 ]

# dc and testmode with 100 fixed-seed mismatch samples at tt
mismatch: logic layout deps
	signoff sim signoff/alap.toml dc testmode --corner tt --samples 100 -j 2 --out $(BUILD)/mismatch; status=$$?; \
	$(PYTHON) benches/run_table.py samples $(BUILD)/mismatch --corners tt --samples 100 \
		> $(BUILD)/mismatch/table.md; table=$$?; cat $(BUILD)/mismatch/table.md; \
	[ $$status -eq 0 ] && [ $$table -eq 0 ]

# supply rejection at 1 MHz by block, beside the psrr bench
psrr-paths: logic layout deps
	signoff sim sweeps/blocks.toml psrr_paths psrr --corner $(PATHS_CORNERS) -j 2 --out $(BUILD)/psrr_paths; \
	status=$$?; \
	$(PYTHON) benches/run_table.py bench $(BUILD)/psrr_paths --bench psrr_paths psrr --corners $(PATHS_CORNERS) \
		> $(BUILD)/psrr_paths/table.md; table=$$?; cat $(BUILD)/psrr_paths/table.md; \
	[ $$status -eq 0 ] && [ $$table -eq 0 ]

# supply rejection at 1 MHz line by line, each bias and control line cut at its driver, beside the psrr bench
LINES_CORNERS := tt,ss_cold_lowr,ss_lowr_lowv

.PHONY: psrr-lines
psrr-lines: logic layout deps
	signoff sim sweeps/blocks.toml psrr_lines psrr --corner $(LINES_CORNERS) -j 2 --out $(BUILD)/psrr_lines; \
	status=$$?; \
	$(PYTHON) benches/run_table.py bench $(BUILD)/psrr_lines --bench psrr_lines psrr --corners $(LINES_CORNERS) \
		> $(BUILD)/psrr_lines/table.md; table=$$?; cat $(BUILD)/psrr_lines/table.md; \
	[ $$status -eq 0 ] && [ $$table -eq 0 ]

# records of the model outside CI, written into their sections of doc/model.md
# each keeps the simulation's status and writes its section, failed runs included, even when a run fails
MODEL_CORNERS := tt,ss_cold,ss_hot,ss_cold_lowr,ff_hot

.PHONY: model-noise model-linearity model-window

# output noise spectrum at tt from the block .noise sweeps, with doc/model_noise.png
model-noise: layout deps
	started="$$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	signoff sim sweeps/model.toml noise_spectrum --corner tt --out $(BUILD)/model_noise; status=$$?; \
	$(PYTHON) model/records.py table noise $(BUILD)/model_noise --corners tt --started "$$started" \
		--plot doc/model_noise.png; table=$$?; \
	[ $$status -eq 0 ] && [ $$table -eq 0 ]

# transfer over the input range at tt from the gain at five inputs, beside the dc bench
model-linearity: layout deps
	started="$$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	signoff sim sweeps/model.toml linearity dc --corner tt -j 2 --out $(BUILD)/model_linearity; status=$$?; \
	$(PYTHON) model/records.py table linearity $(BUILD)/model_linearity --corners tt --started "$$started"; \
	table=$$?; \
	[ $$status -eq 0 ] && [ $$table -eq 0 ]

# bandwidth, noise and settling at every corner for planning probe windows
model-window: layout deps
	started="$$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	signoff sim sweeps/model.toml window --corner $(MODEL_CORNERS) -j 2 --out $(BUILD)/model_window; status=$$?; \
	$(PYTHON) model/records.py table window $(BUILD)/model_window --corners $(MODEL_CORNERS) \
		--started "$$started"; table=$$?; \
	[ $$status -eq 0 ] && [ $$table -eq 0 ]
