PDK_ROOT ?= /opt/pdk
YOSYS    ?= yosys
PYTHON   ?= python3

BUILD       := build
STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY     := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KIT_SPICE   := $(STDCELL)/spice/sg13g2_stdcell.spice
CTRL_PINS   := CLK RST_N EN TEST BIAS_EN WAKE SEL_PROBE SEL_TAP DIV_EN READY

.PHONY: all logic test check oplist main clean
all: logic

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

# checks
test: logic
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

check: test
	signoff run signoff/alap.toml; status=$$?; echo "open items (signoff/pending):"; cat signoff/pending; exit $$status

# operating points at ss_cold, both ends of the input range
oplist: logic
	signoff sim signoff/alap.toml oplist --corner ss_cold --out $(BUILD)/oplist
	@cat $(BUILD)/oplist/spec/oplist/ss_cold/oplist.txt

# step and ac at tt, with the datasheet's plots
main: logic
	signoff sim signoff/alap.toml step ac --corner tt --out $(BUILD)/main
	$(PYTHON) doc/plots.py $(BUILD)/main doc

clean:
	rm -rf $(BUILD)
