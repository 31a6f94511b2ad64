CELLS := bias pulse_slimmer ilo_core trim_bank tank_buffer polyphase lo_buffer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= lock
CORNER ?= tt

.PHONY: all netlists sim lock test clean

all: netlists

netlists: $(NETLISTS)

# Several xschem runs started within one second can drop a netlist unless undo stays in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

sim: netlists
	signoff sim signoff/fennel_lock.toml $(BENCH) --corner $(CORNER)

lock: netlists
	$(PYTHON) -m fennel.lock

test: netlists
	$(PYTHON) -m pytest -q tests
	for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
