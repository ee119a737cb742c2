PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := vco bank cmldiv cml2cmos tspc16 tspc8 refbuf pfd cp lpf vrbias dac wincmp
NETDIR := build/netlist
XHOME := $(CURDIR)/build/home
VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/odilc.toml
BENCHES := osc oscstart divider model loop

.PHONY: all netlists layout venv benches table test pytest signoff plots logic standby clean

all: netlists layout venv benches table

netlists: $(CELLS:%=$(NETDIR)/%.spice)

# xschem exits 0 on some failures, so the netlist itself is checked
$(NETDIR)/%.spice: cells/%.sch
	@mkdir -p $(NETDIR) $(XHOME)/.xschem
	HOME=$(XHOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(NETDIR) $< >$(NETDIR)/$*.log 2>&1 || (cat $(NETDIR)/$*.log; exit 1)
	@grep -q '^\.subckt $* ' $@ || (echo "no .subckt $* in $@"; exit 1)

# the drawn bank, from its Magic script; Magic exits 0 on some failures, so the GDS is checked
layout: build/layout/bank.gds

build/layout/bank.gds: layout/bank.tcl
	@mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/bank.tcl >build/layout/bank.log 2>&1 || (cat build/layout/bank.log; exit 1)
	@test -s $@ || (cat build/layout/bank.log; echo "no $@"; exit 1)

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q -r requirements.txt
	touch $@

# typical-corner benches side by side, one signoff sim each in its own folder, then the table
# of their figures. The CPU minutes printed before each are those of run 22 of the README at tt (the loop bench's of run 23),
# on a machine about 2.4 times slower than run 20's.
BENCH_MINUTES := osc:14 oscstart:4 divider:6 model:43 loop:148

benches: netlists layout venv
	@mkdir -p build/results
	@for bench in $(BENCHES); do \
	  minutes=$$(echo "$(BENCH_MINUTES)" | tr ' ' '\n' | sed -n "s/^$$bench://p"); \
	  echo "bench $$bench at tt: about $$minutes minutes of CPU, log in build/results/$$bench.tt.txt"; \
	done
	@jobs=""; \
	for bench in $(BENCHES); do \
	  { signoff sim $(CONFIG) $$bench --corner tt --out build/signoff/$$bench.tt 2>&1; echo "exit $$?"; } \
	    > build/results/$$bench.tt.txt & jobs="$$jobs $$!:$$bench"; \
	done; \
	for job in $$jobs; do \
	  wait $${job%%:*}; \
	  echo "bench $${job#*:}: $$(tail -n 1 build/results/$${job#*:}.tt.txt)"; \
	done

table:
	@tclsh benches/table.tcl build/results signoff/odilc.limits.toml signoff/pending $(BENCHES)

# the control logic: Yosys must read it whole, then its cocotb bench and reset test
logic: venv
	TMPDIR=/tmp yosys -q -p 'read_slang $(wildcard rtl/*.sv) --top odilc_ctrl; hierarchy -check -top odilc_ctrl; proc; check -assert'
	signoff sim $(CONFIG) logic --corner tt

# the control logic through the kit's OpenROAD flow into build/flow, then its slack and violations
.PHONY: flow
flow:
	tclsh flow/flow.tcl build/flow
	tclsh flow/report.tcl build/flow/reports/sky130hd/odilc_ctrl/base build/flow/logs/sky130hd/odilc_ctrl/base

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: netlists layout venv
	signoff run $(CONFIG)

# band map from the model; tuning curves, lock transient and phase noise from a signoff run's
# folders (RUN, the last run by default)
RUN ?= build/signoff/odilc/spec

plots: venv layout
	$(PYTHON) model/plot_band.py
	$(PYTHON) benches/plot_results.py $(RUN)
	$(PYTHON) model/plot_noise.py $(RUN)/model/tt/jitter --prefix jitter_4.80 --name "model bench at tt, 4.80 GHz, extracted bank"
	$(PYTHON_EXE) layout/plot.py build/layout/bank.gds doc/plots/bank_layout.png

# every configuration in signoff/, the locked limits files aside. odilc's runs in front with
# six jobs a core, so that the whole-deck run, which signoff queues behind 61 runs of the
# sampled benches, starts once 13 of them have ended (about 265 MB a job, commands included);
# the others run beside it and print when they end.
OTHER_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

test: netlists layout venv pytest
	@echo "--- signoff/pending"
	@cat signoff/pending
	@mkdir -p build/logs
	@status=0; jobs=""; \
	for config in $(OTHER_CONFIGS); do \
	  log=build/logs/$$(basename $$config .toml).log; \
	  signoff run -j $$(nproc) $$config > $$log 2>&1 & jobs="$$jobs $$!:$$config:$$log"; \
	done; \
	echo "--- signoff run $(CONFIG)"; \
	signoff run -j $$(( 6 * $$(nproc) )) $(CONFIG) || status=1; \
	for job in $$jobs; do \
	  pid=$${job%%:*}; rest=$${job#*:}; \
	  wait $$pid || status=1; \
	  echo "--- signoff run $${rest%%:*}"; cat $${rest#*:}; \
	done; exit $$status

# standby and wake with the logic in the loop, at tt, slow and fast side by side: hours of CPU,
# so it is not in CI; doc/standby.md is written from the runs, failed ones too
standby: netlists layout venv
	@mkdir -p build/signoff
	@{ echo "commit $$(git rev-parse --short HEAD)"; git status --porcelain --untracked-files=no | grep -q . \
	  && echo "with uncommitted changes"; } | paste -sd ' ' > build/signoff/standby.tree
	@status=0; signoff sim benches/standby.toml standby --corner tt,slow,fast -j 3 --out build/signoff/standby \
	  > build/signoff/standby.log 2>&1 || status=1; \
	$(PYTHON) benches/standby_doc.py build/signoff/standby; exit $$status

clean:
	rm -rf build
