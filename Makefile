PDK_ROOT ?= /opt/pdk
YOSYS    ?= yosys
PYTHON   ?= python3

BUILD       := build
STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY     := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE   := $(STDCELL)/spice/sg13g2_stdcell.spice
CTRL_PINS   := CLK RST_N EN TEST BIAS_EN WAKE SEL_PROBE SEL_TAP DIV_EN READY

.PHONY: all deps logic layout rules test check oplist main clean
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

$(LOGIC_BUILD)/alap_ctrl.spice: $(LOGIC_BUILD)/alap_ctrl.json logic/netlist_spice.py
	$(PYTHON) logic/netlist_spice.py $< $(KIT_SPICE) --top alap_ctrl --pins $(CTRL_PINS) -o $@

# python packages of the measurement scripts, their tests and the plots
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# layout of the conveyor core
LAYOUT_BUILD := $(BUILD)/layout
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: $(LAYOUT_BUILD)/alap_core.gds

$(LAYOUT_BUILD)/alap_core.gds: layout/alap_core.py
	@mkdir -p $(LAYOUT_BUILD)
	klayout -zz -r layout/alap_core.py

# the two kit rules that the project measures itself
rules: layout
	$(PYTHON) layout/rules.py $(LAYOUT_BUILD)/alap_core.gds --cell alap_core

# checks
test: logic deps
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

# every configuration runs whole, even after one fails, and the open items are printed at the end
check: test rules
	status=0; \
	signoff run signoff/alap_core.toml || status=1; \
	signoff run signoff/alap.toml || status=1; \
	echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# operating points at ss_cold, both ends of the input range
oplist: logic layout
	signoff sim signoff/alap.toml oplist --corner ss_cold --out $(BUILD)/oplist
	@cat $(BUILD)/oplist/spec/oplist/ss_cold/oplist.txt

# step, ac, wake and model at tt, with the datasheet's curves and the layout's picture
# the plots are drawn even when a row is missed, and the run's status is kept
main: logic layout deps
	signoff sim signoff/alap.toml step ac wake model --corner tt -j 4 --out $(BUILD)/main; status=$$?; \
	$(PYTHON) doc/plots.py $(BUILD)/main doc && klayout -zz -r layout/plot_layout.py && exit $$status

clean:
	rm -rf $(BUILD)

# runs outside CI, recorded in doc/crossings.md and doc/mismatch.md
# each keeps the simulation's status and prints its table even when a run fails or a row is missed
CROSSINGS_CORNERS := tt,ss_cold,ff_hot_lowv,ss_lowr_lowv,ff_highr_hot
CROSSINGS_BENCHES := dc testmode supply coreloss zres ac psrr
PATHS_CORNERS     := tt,ss_cold_lowr

.PHONY: crossings mismatch psrr-paths

# each block's shortest bench at the crossings of the specification's ranges
crossings:
	signoff sim sweeps/crossings.toml $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) -j 2 \
		--out $(BUILD)/crossings; status=$$?; \
	$(PYTHON) benches/run_table.py corners $(BUILD)/crossings --corners $(CROSSINGS_CORNERS) \
		> $(BUILD)/crossings/table.md; table=$$?; cat $(BUILD)/crossings/table.md; \
	[ $$status -eq 0 ] && [ $$table -eq 0 ]

# dc and testmode with 100 fixed-seed mismatch samples at tt
mismatch:
	signoff sim signoff/alap.toml dc testmode --corner tt --samples 100 -j 2 --out $(BUILD)/mismatch; status=$$?; \
	$(PYTHON) benches/run_table.py samples $(BUILD)/mismatch --corners tt --samples 100 \
		> $(BUILD)/mismatch/table.md; table=$$?; cat $(BUILD)/mismatch/table.md; \
	[ $$status -eq 0 ] && [ $$table -eq 0 ]

# supply rejection at 1 MHz by block, beside the psrr bench
psrr-paths:
	signoff sim sweeps/crossings.toml psrr_paths psrr --corner $(PATHS_CORNERS) -j 2 --out $(BUILD)/psrr_paths; \
	status=$$?; \
	$(PYTHON) benches/run_table.py bench $(BUILD)/psrr_paths --bench psrr_paths psrr --corners $(PATHS_CORNERS) \
		> $(BUILD)/psrr_paths/table.md; table=$$?; cat $(BUILD)/psrr_paths/table.md; \
	[ $$status -eq 0 ] && [ $$table -eq 0 ]

# records of the model outside CI, written into their sections of doc/model.md
# each keeps the simulation's status and writes its section, failed runs included, even when a run fails
MODEL_CORNERS := tt,ss_cold,ss_hot,ss_cold_lowr,ff_hot

.PHONY: model-noise model-linearity model-window

# output noise spectrum at tt from the block .noise sweeps, with doc/model_noise.png
model-noise: layout
	started="$$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	signoff sim sweeps/model.toml noise_spectrum --corner tt --out $(BUILD)/model_noise; status=$$?; \
	$(PYTHON) model/records.py table noise $(BUILD)/model_noise --corners tt --started "$$started" \
		--plot doc/model_noise.png; table=$$?; \
	[ $$status -eq 0 ] && [ $$table -eq 0 ]

# transfer over the input range at tt from the gain at five inputs, beside the dc bench
model-linearity: layout
	started="$$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	signoff sim sweeps/model.toml linearity dc --corner tt -j 2 --out $(BUILD)/model_linearity; status=$$?; \
	$(PYTHON) model/records.py table linearity $(BUILD)/model_linearity --corners tt --started "$$started"; \
	table=$$?; \
	[ $$status -eq 0 ] && [ $$table -eq 0 ]

# bandwidth, noise and settling at every corner for planning probe windows
model-window: layout
	started="$$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	signoff sim sweeps/model.toml window --corner $(MODEL_CORNERS) -j 2 --out $(BUILD)/model_window; status=$$?; \
	$(PYTHON) model/records.py table window $(BUILD)/model_window --corners $(MODEL_CORNERS) \
		--started "$$started"; table=$$?; \
	[ $$status -eq 0 ] && [ $$table -eq 0 ]
