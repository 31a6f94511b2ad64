CELLS := bias pulse_slimmer ilo_core trim_bank tank_buffer polyphase lo_buffer
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := ilo_core trim_bank
NETLISTS := $(CELLS:%=build/xschem/%.spice)
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCH ?= lock
CORNER ?= tt

.PHONY: all netlists layout extracted plots datasheet-data datasheet-plots sim lock relock offcode test clean

all: netlists layout

netlists: $(NETLISTS)

layout: $(LAYOUTS:%=build/layout/%.gds)

extracted: $(LAYOUTS:%=build/extracted/%.reduced.spice)

# Several xschem runs started within one second can drop a netlist unless undo stays in memory.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/xschem $<
	@test -s $@ || { echo "xschem wrote no netlist for $<" >&2; exit 1; }

# Each script draws one cell and writes CELL.gds into the folder it runs in.
build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see build/layout/$*.log" >&2; exit 1; }

# Magic's extraction through signoff, then parallel fingers and units merged for the macro's benches
# The configurations name the reduced netlist, which does not exist yet, so the extraction runs from a
# copy without that key.
build/extracted/%.reduced.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml
	@mkdir -p build/extracted
	grep -v '^extracted = ' signoff/$*.toml > build/extracted/$*.extract.toml
	signoff extract build/extracted/$*.extract.toml $*
	$(PYTHON) layout/reduce_extracted.py build/extracted/$*.spice $@

# Layout pictures for the docs, committed with this generator
plots: layout
	$(PYTHON) doc/render_layout.py build/layout/ilo_core.gds doc/ilo_core.png
	$(PYTHON) doc/render_layout.py build/layout/trim_bank.gds doc/trim_bank.png

# Datasheet figures from a sign-off run folder, then the plots; matplotlib is in doc/requirements.txt
RUN ?= build/signoff/fennel_lock
datasheet-data:
	@test -n "$(LABEL)" || { echo "name the run: make datasheet-data LABEL='the CI run of commit ...'" >&2; exit 1; }
	$(PYTHON) doc/collect_data.py $(RUN) --label "$(LABEL)"

datasheet-plots:
	$(PYTHON) doc/plots.py

sim: netlists
	signoff sim signoff/fennel_lock.toml $(BENCH) --corner $(CORNER)

lock: netlists extracted
	$(PYTHON) -m fennel.lock --extracted

relock: netlists extracted
	$(PYTHON) -m fennel.relock --extracted --jobs 6

# Off-code locks at ff_hot and ss_cold through a scratch configuration, outside CI
OFFCODE := build/offcode/offcode.toml
offcode: netlists extracted
	@mkdir -p build/offcode
	sed '/^# PLANTED FAULTS/,$$d' signoff/fennel_lock.toml > $(OFFCODE)
	printf '\n[[bench]]\nname = "offcode"\ncommand = "python3 -m fennel.offcode"\ncell = [%s]\nminutes = 120\n' \
		'$(foreach cell,$(CELLS),"$(cell)",)' | sed 's/,]/]/' >> $(OFFCODE)
	cp $(OFFCODE) build/offcode/offcode_cold.toml
	signoff sim $(OFFCODE) offcode --corner ff_hot --samples 0 & \
	signoff sim build/offcode/offcode_cold.toml offcode --corner ss_cold --samples 0; wait

# The configurations run side by side, each into its own log, which is printed when all are done.
test: netlists layout extracted
	$(PYTHON) -m pytest -q tests
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

clean:
	rm -rf build
