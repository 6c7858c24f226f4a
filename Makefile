PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/akeleakscreen.toml
XSCHEM_HOME := $(if $(HOME),$(HOME),/tmp)

CORNER ?= tt
TEMP ?= 25
IDEF ?= 16n
COLUMN ?= 9
CORNERS := tt slow fast sf fs

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/spice/,$(addsuffix .spice,$(CELLS)))
STIMULUS := $(addprefix benches/stimulus/,read.inc checkerboard.inc power.inc typical.inc screen.inc)

.PHONY: all netlist stimulus schematics test typ corners screen spread-study bias-study rules layout extract model-check check-args clean

all: netlist

netlist: $(NETLISTS) build/column/read_column.spice

# the read column with its leaf cells, for LVS against the drawing and as the schematic of the
# drawn column. the wire estimates stay in spice/read_column.spice for the toggle bench of
# benches/studies.toml, which still simulates the column as a schematic
COLUMN_CELLS := bitcell precharge read_sense column_switch
build/column/read_column.spice: spice/read_column.spice $(addprefix build/spice/,$(addsuffix .spice,$(COLUMN_CELLS)))
	@mkdir -p $(@D)
	sed '/^\* wire estimates/,/^\.ends/{/^\.ends/!d}' $< > $@
	cat $(filter-out $<,$^) >> $@

# several xschem runs that start in one second can exit with no netlist unless undo lives in memory
build/spice/%.spice: cells/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< >/dev/null
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

stimulus: tools/stimulus.py
	$(PYTHON) tools/stimulus.py

GENERATED_CELLS := control data_latch row_decoder cal_mirror
schematics:
	for cell in $(GENERATED_CELLS); do $(PYTHON) tools/gen_$$cell.py cells/$$cell.sch || exit 1; done

test:
	$(PYTHON) -m pip install -q --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	$(PYTHON) -m pytest -q tests

check-args:
	@echo " $(CORNERS) " | grep -q " $(CORNER) " || { echo "unknown corner '$(CORNER)', use one of: $(CORNERS)" >&2; exit 2; }
	@$(PYTHON) -c "import sys; t = float(sys.argv[1]); sys.exit(0 if -40 <= t <= 125 else 1)" '$(TEMP)' 2>/dev/null \
		|| { echo "temperature '$(TEMP)' is not a number from -40 to 125 C" >&2; exit 2; }
	@$(PYTHON) -c "import re, sys; m = re.fullmatch(r'([0-9]*\.?[0-9]+)(n|p|u)?', sys.argv[1]); \
		v = m and float(m[1]) * {'n': 1e-9, 'p': 1e-12, 'u': 1e-6, None: 1}[m[2]]; sys.exit(0 if v and 0 < v <= 1e-6 else 1)" '$(IDEF)' 2>/dev/null \
		|| { echo "defect current '$(IDEF)' is not a current above 0 and up to 1u (for example 16n)" >&2; exit 2; }
	@echo '$(COLUMN)' | grep -Eqx '[0-9]|1[0-5]' \
		|| { echo "defect column '$(COLUMN)' is not a column from 0 to 15" >&2; exit 2; }

typ: netlist build/layout/read_column.gds
	signoff sim $(CONFIG) typical --corner tt

corners: check-args netlist build/layout/read_column.gds
	signoff sim $(CONFIG) checkerboard --corner $(CORNER) --at temp=$(TEMP)
	signoff sim $(CONFIG) screen --corner $(CORNER) --at temp=$(TEMP) --samples 0

screen: check-args netlist build/layout/read_column.gds
	signoff sim $(CONFIG) screen --corner $(CORNER) --at temp=$(TEMP) --at idef=$(IDEF) --at defect_column=$(COLUMN) --samples 0

# column leakage spread from operating points, outside CI (study/spread.toml is not in signoff/)
STUDY_OUT ?= build/study
STUDY_SAMPLES ?= 20
spread-study: netlist
	$(PYTHON) study/gen_spread.py study/spread.sp
	signoff sim study/spread.toml spread --corner fast --at temp=125 --samples $(STUDY_SAMPLES) --out $(STUDY_OUT)/fast_125 -j 2
	signoff sim study/spread.toml spread --corner fast --at temp=25 --samples $(STUDY_SAMPLES) --out $(STUDY_OUT)/fast_25 -j 2
	signoff sim study/spread.toml spread --corner slow --at temp=-40 --out $(STUDY_OUT)/slow_read -j 1
	signoff sim study/spread.toml switch mirror --corner slow,fast --at temp=-40,25,125 --out $(STUDY_OUT)/headroom -j 2
	signoff sim study/spread.toml precharge --corner slow,fast --at temp=-40,125 --out $(STUDY_OUT)/precharge -j 2
	signoff sim study/spread.toml offswitch --corner fast --at temp=125 --samples 20 --out $(STUDY_OUT)/offswitch -j 2
	$(PYTHON) study/spread.py $(STUDY_OUT)/fast_125
	$(PYTHON) study/spread.py $(STUDY_OUT)/fast_25

# second bitline-bias proposal: scratch decks of the new front end, outside CI (study/bias.toml)
bias-study: netlist
	$(PYTHON) study/gen_level.py study/level.sp
	signoff sim study/bias.toml frontend --corner tt,slow,fast,sf,fs --at temp=25,125 --out $(STUDY_OUT)/frontend -j 2
	signoff sim study/bias.toml frontend --corner slow,sf --at temp=-40 --out $(STUDY_OUT)/frontend_cold -j 2
	signoff sim study/bias.toml frontend --corner fast --at temp=125 --out $(STUDY_OUT)/frontend_fast125 -j 1
	signoff sim study/bias.toml frontend --corner fast --at temp=125 --samples $(STUDY_SAMPLES) --out $(STUDY_OUT)/frontend_samples -j 2
	signoff sim study/bias.toml biasstep --corner tt,slow,fast,sf,fs --at temp=25,125 --out $(STUDY_OUT)/biasstep -j 2
	signoff sim study/bias.toml level --corner fast --at temp=125 --samples $(STUDY_SAMPLES) --out $(STUDY_OUT)/level_fast125 -j 2
	signoff sim study/bias.toml settle settle_powered switchover powerup_present --corner tt,slow,fast,sf,fs --at temp=25,125 --out $(STUDY_OUT)/settle -j 2
	signoff sim study/bias.toml settle_powered --corner slow,fast --at temp=125 --samples 4 --out $(STUDY_OUT)/settle_samples -j 2
	signoff sim study/bias.toml screen_second --corner fast --at temp=125 --at defect_column=0,9 --out $(STUDY_OUT)/screen_second -j 2
	signoff sim study/bias.toml screen_second --corner tt,slow --at temp=25 --at defect_column=9 --out $(STUDY_OUT)/screen_second_25 -j 2
	signoff sim study/bias.toml screen_second --corner fs --at temp=25 --at defect_column=0 --out $(STUDY_OUT)/screen_second_fs -j 1
	signoff sim study/bias.toml screen_second --corner fast --at temp=125 --at defect_column=9 --samples 6 --out $(STUDY_OUT)/screen_second_samples -j 2
	$(PYTHON) study/settle.py $(STUDY_OUT)/settle/spec/settle $(STUDY_OUT)/settle/spec/switchover $(STUDY_OUT)/settle/spec/powerup_present $(STUDY_OUT)/biasstep
	$(PYTHON) study/settle.py --sout-only $(STUDY_OUT)/settle/spec/settle_powered $(STUDY_OUT)/settle_samples
	$(PYTHON) study/second.py $(STUDY_OUT)/level_fast125 $(STUDY_OUT)/frontend_fast125

# own measurement of LU.b and the wide-metal spacing rules on the drawn column
RULES_GDS ?= build/layout/read_column.gds
RULES_TOP ?= read_column
rules: $(RULES_GDS)
	$(PYTHON) -m akeleakscreen.layout_rules $(RULES_GDS) $(RULES_TOP)

KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
build/layout/read_column.gds: tools/draw_read_column.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r $< -rd out=$@

# the kit's deck on one thread
layout: build/layout/read_column.gds
	rm -rf build/layout/drc
	$(PYTHON) $(KLAYOUT_TECH)/tech/drc/run_drc.py --path=$< --topcell=read_column --run_dir=build/layout/drc --mp=1 --no_density

extract: build/layout/read_column.gds build/column/read_column.spice
	signoff extract signoff/read_column.toml read_column

doc/read_column.png: build/layout/read_column.gds tools/plot_read_column.py
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -r tools/plot_read_column.py -rd gds=$< -rd png=$@

model-check:
	@echo "make model-check: the SystemVerilog model is not built yet" >&2; exit 1

clean:
	rm -rf build
