# boltmodepll

CELLS := vco_core vco_buf div_buf div23_cml cml2cmos div23_tspc div23_tspc_first div2_tspc refbuf pfd cp lpf bias clkout lockdet vwin
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIG := signoff/boltmodepll.toml
CORNER ?= typ
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
PYTHON := $(VENV)/bin/python3
PYTHON_EXE ?= /opt/eda/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

.PHONY: all setup check netlist test vco divider bias cp lock_tr signoff pending check-corner check-mode check-n \
	loop model budget layout cml datasheet synth logic reset leaves inverter clkout crossings clean

all: netlist

# Python environment for the bench scripts
setup: $(VENV)/ready

$(VENV)/ready: requirements.txt
	@echo "setting up $(VENV)"
	@python3 -m venv $(VENV)
	@$(VENV)/bin/pip install -q -r requirements.txt
	@touch $@

# leaf netlists from the schematics
netlist: $(NETLISTS) setup

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/netlist build/xschem-home/.xschem
	@echo "netlist $*"
	@HOME=$(CURDIR)/build/xschem-home xschem -n -s -q -x --rcfile xschem/xschemrc \
		--tcl 'set top_is_subckt 1; set undo_type memory' -o build/netlist -N $*.spice $< \
		> build/netlist/$*.xschem.log 2>&1 || { cat build/netlist/$*.xschem.log; exit 1; }
	@grep -qi "^\.subckt $* " $@ || { echo "no .subckt $* in $@"; exit 1; }

# argument checks
check-corner:
	@case "$(CORNER)" in typ|slow|fast|slow_cold|fast_hot) ;; \
	*) echo "CORNER=$(CORNER) is not a corner: use typ, slow, fast, slow_cold or fast_hot"; exit 2;; esac

check-mode:
	@case "$(MODE)" in ""|0|1|2) ;; \
	*) echo "MODE=$(MODE) is not a mode: use 0, 1 or 2"; exit 2;; esac

check-n:
	@case "$(N)" in ""|29|30) ;; \
	*) echo "N=$(N) is not a loop modulus: use 29 or 30"; exit 2;; esac

# benches through signoff sim
vco: check-corner check-mode netlist layout
	signoff sim $(CONFIG) vco --corner $(CORNER) $(if $(MODE),--at mode=$(MODE))

divider: check-corner netlist layout
	signoff sim $(CONFIG) divider --corner $(CORNER)

bias: check-corner netlist
	signoff sim $(CONFIG) bias --corner $(CORNER)

cp: check-corner netlist
	signoff sim $(CONFIG) cp --corner $(CORNER)

leaves: check-corner netlist
	signoff sim $(CONFIG) leaves --corner $(CORNER)

inverter: check-corner netlist
	signoff sim $(CONFIG) inverter --corner $(CORNER)

clkout: check-corner netlist
	signoff sim $(CONFIG) clkout --corner $(CORNER)

lock_tr: check-corner check-n netlist layout
	signoff sim $(CONFIG) lock_tr --corner $(CORNER) $(if $(N),--at n=$(N))

# control logic: synthesis check, self-checking bench and reset test
synth:
	@mkdir -p build/rtl
	@echo "synthesis check of pll_ctrl"
	@yosys -q -s rtl/synth.ys -l build/rtl/synth.log

logic: setup
	signoff sim $(CONFIG) logic --out build/logic

reset: setup
	signoff sim $(CONFIG) reset --out build/reset

# model and loop stages of one script: block fits, loop model, real-number model, transistor runs
model: check-corner check-n netlist layout
	signoff sim $(CONFIG) model --corner $(CORNER) $(if $(N),--at n=$(N))

loop: check-corner check-n netlist layout
	signoff sim $(CONFIG) loop --corner $(CORNER) $(if $(N),--at n=$(N))

# div23_cml drawn by its Magic script, then its picture
layout: build/layout/div23_cml.gds

build/layout/div23_cml.gds: layout/div23_cml.tcl layout/extblock.py layout/snapshot.py
	@rm -rf build/layout && mkdir -p build/layout
	@echo "layout div23_cml"
	@cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/div23_cml.tcl \
		< /dev/null > magic.log 2>&1 || { cat magic.log; exit 1; }
	@test -s build/layout/div23_cml.gds || { cat build/layout/magic.log; echo "layout: no GDS written"; exit 1; }
	@$(PYTHON_EXE) layout/extblock.py build/layout/div23_cml.gds
	@klayout -zz -r layout/snapshot.py -rd gds=build/layout/div23_cml.gds -rd lyp=$(LYP) \
		-rd png=build/layout/div23_cml.png

# the cell's own bench through its analog configuration
cml: check-corner netlist layout
	signoff sim signoff/div23_cml.toml cml --corner $(CORNER)

# noise budget through its own bench, then the phase noise plot (doc/phase_noise.png from typ)
BUDGET_DIR = build/budget_$(CORNER)
budget: check-corner netlist layout
	signoff sim $(CONFIG) budget --corner $(CORNER) --out $(BUDGET_DIR)
	$(PYTHON) tools/phase_noise_plot.py $(BUDGET_DIR)/spec/budget/$(CORNER)/budget.json \
		$(if $(filter typ,$(CORNER)),doc/phase_noise.png,$(BUDGET_DIR)/phase_noise.png) \
		--run "design run of make budget CORNER=$(CORNER) on $$(git rev-parse --short HEAD), schematic"

# datasheet from the last sign-off run
RUN ?= build/signoff/boltmodepll/spec
OUT ?= doc/datasheet.md
datasheet:
	python3 tools/datasheet.py $(RUN) --out $(OUT) $(if $(COMMIT),--commit $(COMMIT))

# pll_ctrl through the ORFS flow into FLOW_WORK, then its picture
FLOW_WORK ?= build/flow
.PHONY: flow flow-picture
flow:
	sh flow/run.sh $(FLOW_WORK)
	@$(MAKE) --no-print-directory flow-picture FLOW_WORK=$(FLOW_WORK)

flow-picture:
	klayout -zz -r layout/snapshot.py -rd layers=routing -rd width=800 -rd gds=$(FLOW_WORK)/results/ihp-sg13g2/pll_ctrl/base/6_final.gds \
		-rd lyp=$(LYP) -rd png=doc/pll_ctrl_layout.png

# each block's shortest bench once at the crossings of the specification's ranges, outside CI
CROSSINGS := slow_cold fast_hot slow_bcs fast_wcs
CROSSING_BENCHES := bias leaves inverter clkout cp pfdcp vco divider cml
# the trim's bandwidth on fast silicon at 125 C over the supply, and on typical silicon at 125 C
CROSSING_MODEL := fast_hot_mid fast_hot_high typ_hot typ_hot_1v14 typ_hot_1v17 typ_120c
CROSSING_LOGS := $(foreach crossing,$(CROSSINGS),$(CROSSING_BENCHES:%=build/crossings/%-$(crossing).log)) \
	$(CROSSING_MODEL:%=build/crossings/model-%.log)
CROSSING_DIVIDER := $(filter build/crossings/divider-%,$(CROSSING_LOGS))

crossings: $(CROSSING_LOGS)
	@grep -h "^row \|runs failed\|exited with" $(CROSSING_LOGS) || true
	@broken="$$(grep -L "^Not a sign-off" $(CROSSING_LOGS)) $$(grep -l "runs failed\|exited with" $(CROSSING_LOGS))"; \
	if [ -n "$$(echo $$broken)" ]; then echo "crossing runs that gave no figures:" $$broken; exit 1; fi

# A run's log is kept whether its rows pass or miss, so that every crossing runs. The divider's
# lowest input is 3% under the bottom of mode 0 that the vco bench finds at the same crossing.
$(CROSSING_DIVIDER): build/crossings/divider-%.log: build/crossings/vco-%.log
	@low=$$(awk -F, '$$1 == "tuning_low" {printf "%.0f", $$3 * 970}' build/crossings/vco-$*/spec/values.csv); \
	if [ -z "$$low" ]; then echo "divider at $*: no fmin_ghz from the vco run" > $@; exit 0; fi; \
	echo "crossing run divider at $*, inputs 6600, 6200 and $$low MHz"; \
	signoff sim crossings/boltmodepll.toml divider --corner $* --out build/crossings/divider-$* \
		--at fin_mhz=6600,6200,$$low > $@.part 2>&1 || true; mv $@.part $@

$(filter-out $(CROSSING_DIVIDER),$(CROSSING_LOGS)): build/crossings/%.log: | netlist layout
	@mkdir -p build/crossings
	@stem=$*; bench=$${stem%%-*}; crossing=$${stem#*-}; config=crossings/boltmodepll.toml; extra=""; \
	case $$bench in \
	cp) extra="--at lock_mv=$$(case $$crossing in fast_wcs) echo 605;; *) echo 545;; esac) --at workers=1";; \
	leaves) extra="--at workers=1";; \
	pfdcp) extra="--samples 0 --at workers=1";; \
	cml) config=crossings/div23_cml.toml; extra="--at workers=1";; \
	esac; \
	echo "crossing run $$bench at $$crossing $$extra"; \
	signoff sim $$config $$bench --corner $$crossing --out build/crossings/$* $$extra > $@.part 2>&1 || true; \
	mv $@.part $@

test: netlist
	$(PYTHON) -m pytest -q tests

signoff: netlist layout
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		echo "signoff run $$config"; signoff run $$config || exit 1; \
	done

# the project's tests, then sign-off, then the open items
check: test synth signoff pending

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
