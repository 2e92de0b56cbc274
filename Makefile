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
	loop model budget layout cml datasheet synth logic reset leaves inverter clkout clean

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
	@case "$(CORNER)" in typ|slow|fast) ;; \
	*) echo "CORNER=$(CORNER) is not a corner: use typ, slow or fast"; exit 2;; esac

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

# parts not built yet
budget datasheet: check-corner check-n
	@echo "make $@: not built yet, see signoff/pending"; exit 1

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
