# Sactick: build, main job and tests.
#   make run    the whole circuit at the typical corner: trim at -25, 50, 125 C, then the final run
#   make test   pytest, then `signoff run` on each configuration in signoff/
#   make sim BENCH=name CORNER=tt   one bench at one corner while designing
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
RTL := $(wildcard rtl/*.sv)

.PHONY: all cosim gds extract png run recal test pytest signoff sim converge supply-order trim-check model temp-skew plots clk-out flow clean

all: cosim

build/cosim/sactick_cosim.so: $(RTL) scripts/build_cosim.sh
	bash scripts/build_cosim.sh

cosim: build/cosim/sactick_cosim.so

# the drawn core: layout/core.py writes build/gds/{rro,hrro,cro,lvlshift,bias,ldo}.gds (never committed)
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
gds:
	$(KLAYOUT) -r layout/core.py

# the drawn cells' extracted netlists (Magic, capacitance only) for runs outside signoff (make run,
# tests): build/extracted/CELL.spice; signoff extracts its own copy in each run
extract: gds
	signoff extract signoff/core.toml

# doc/layout_*.png, written by layout/png.py from build/gds
png: gds
	$(KLAYOUT) -r layout/png.py

run: cosim extract
	$(PYTHON) benches/whole.py

# one tracking recalibration of the whole circuit at the typical corner, 27 C (build/run/recal/)
recal: cosim extract
	$(PYTHON) benches/recal.py

pytest: cosim extract
	$(PYTHON) -m pytest -v tests

# SIGNOFF_JOBS: runs at once, one a core: scripts/cores.py's count, the CPUs this process may run
# on, or its control group's CPU quota where that is less (a machine can show more CPUs than its
# quota lets it use; nproc counts the former). More runs than cores stretch each run and gain
# nothing; fewer leave a core idle while the whole bench's runs, most of the CI's time, wait for
# one (doc/failures.md F38, F39, F40)
SIGNOFF_JOBS ?= $(shell python3 scripts/cores.py 2>/dev/null || nproc)
# signoff/core.toml runs one at a time: its two layout faults each draw the layout again with
# KLayout, and the kit's via_stack PCell writes and removes one fixed file in /tmp for each via,
# so two builds at once can fail (doc/failures.md F29). The other configurations run beside it
# (they draw nothing), each in the background with its log in build/signoff-NAME.log, printed
# when it ends, so that core.toml's single run does not leave a core idle (doc/failures.md F38)
SIGNOFF_OTHERS := $(filter-out %.limits.toml %core.toml,$(CONFIGS))
signoff: cosim gds
	@mkdir -p build; pids=""; \
	for c in $(SIGNOFF_OTHERS); do n=$$(basename $$c .toml); \
	  echo "== signoff run -j $(SIGNOFF_JOBS) $$c (beside core.toml; log build/signoff-$$n.log)"; \
	  signoff run -j $(SIGNOFF_JOBS) $$c > build/signoff-$$n.log 2>&1 & pids="$$pids $$!"; done; \
	rc=0; echo "== signoff run -j 1 signoff/core.toml"; signoff run -j 1 signoff/core.toml || rc=1; \
	for p in $$pids; do wait $$p || rc=1; done; \
	for c in $(SIGNOFF_OTHERS); do n=$$(basename $$c .toml); \
	  echo "== signoff run -j $(SIGNOFF_JOBS) $$c"; cat build/signoff-$$n.log; done; \
	exit $$rc

test: pytest signoff

sim: cosim gds
	signoff sim signoff/sactick.toml $(BENCH) --corner $(CORNER)

# Recorded, not in CI (their results are written in the README):
# the tt point at the shared time-step cap and at 50 ps (design review V3)
converge: cosim extract
	$(PYTHON) benches/converge.py | tee build/converge.log

# the whole circuit at ss_cold and ff_cold with the supplies in the wrong order (R11, P3)
supply-order: cosim gds
	$(PYTHON) benches/supply_order.py | tee build/supply_order.log

# the trim from the operating point against the trim after a power-up, at tt
trim-check: cosim extract
	$(PYTHON) benches/trim_check.py | tee build/trim_check.log

# the model bench at the typical corner outside signoff (build/run/model/)
model: extract
	$(PYTHON) benches/model.py

# Recorded, not in CI: whole at ss and ff at 0 and 85 C beside the model (design review V5)
temp-skew: cosim gds
	$(PYTHON) benches/temp_skew.py | tee build/temp_skew.log

# clk_out's rise and fall into 10 and 50 fF at three corners (datasheet; not in CI)
clk-out:
	@for c in tt ss_cold ff_hot; do signoff sim signoff/sactick.toml clk_out_edge --corner $$c \
	  --samples 0 --out build/clk_out/$$c | grep '^clk_out_edge'; done

# the datasheet's plots (doc/accuracy.png, doc/whole_run.png) from the runs above, `make signoff`
# and `SACTICK_KEEP_RAW=1 make run`; matplotlib is installed into build/venv for it (not in CI)
plots:
	python3 -m venv build/venv && build/venv/bin/pip install -q numpy matplotlib
	build/venv/bin/python doc/plots.py

# the calibration logic through the kit's stock OpenROAD flow (one thread): build/flow/
flow:
	$(PYTHON) flow/flow.py build/flow

clean:
	rm -rf build

# the logic's own bench: Verilator on the model's vectors, then the Icarus reset test (build/logic/)
.PHONY: logic
logic:
	$(PYTHON) benches/logic.py
