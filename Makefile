# Sactick: build, main job and tests.
#   make run    the whole circuit at the typical corner: trim at -25, 50, 125 C, then the final run
#   make test   pytest, then `signoff run` on each configuration in signoff/
#   make sim BENCH=name CORNER=tt   one bench at one corner while designing
PYTHON ?= python3
CORNER ?= tt
CONFIGS := $(wildcard signoff/*.toml)
RTL := $(wildcard rtl/*.sv)

.PHONY: all cosim run test pytest signoff sim clean

all: cosim

build/cosim/sactick_cosim.so: $(RTL) scripts/build_cosim.sh
	bash scripts/build_cosim.sh

cosim: build/cosim/sactick_cosim.so

run: cosim
	$(PYTHON) benches/whole.py

pytest: cosim
	$(PYTHON) -m pytest -v tests

signoff: cosim
	@set -e; for c in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$c"; signoff run $$c; done

test: pytest signoff

sim: cosim
	signoff sim signoff/sactick.toml $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
