# luzprim: layouts, views, tests and sign-off

PYTHON ?= $(shell command -v python3.11 || command -v python3)
VENV := .venv
PY := $(VENV)/bin/python
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build views test check-rings check-offset signoff couplings results tables sizing ptat-sizing picture datasheet datasheet-extracted crossings clean

all: build

$(VENV)/done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

# Output folders start empty, so nothing stale reaches views/, the decks or the rebuilt check.
# The LNA's and the primitives' decks go straight into build/benches, every other block's
# into a folder of its own, since blocks share bench names such as dc and startup.
BENCHES := $(wildcard benches/lna/*.sch benches/primitives/*.sch)
BLOCK_BENCHES := $(filter-out lna primitives,$(notdir $(patsubst %/,%,$(wildcard benches/*/))))

build: $(VENV)/done
	rm -rf build/gds build/views build/benches
	$(PY) -m luzprim build --gds build/gds --views build/views
	$(PY) -m blocks.lna.lna --views build/views --gds build/gds
	$(PY) -m blocks.ptat.ptat --views build/views
	$(PY) -m blocks.ptat.layout --gds build/gds
	$(PY) -m blocks.ring_oscillator.ring_oscillator --views build/views
	$(PY) -m blocks.ring_oscillator.layout --gds build/gds
	$(PY) -m luzprim bench $(BENCHES) --views build/views --out build/benches
	for block in $(BLOCK_BENCHES); do \
	  $(PY) -m luzprim bench benches/$$block/*.sch --views build/views --out build/benches/$$block || exit 1; \
	done

# refresh the committed views from the ones just built
views: build
	cp build/views/*.spice build/views/*.sym build/views/*.sch views/

# one pytest worker per core that this process may run on
test: build
	$(PY) -m pytest -q -n $$(nproc)

# every required guard ring closed around its cell and tied to its net
check-rings: build
	$(PY) -m luzprim rings rings/primitives.toml --gds build/gds
	$(PY) -m luzprim rings blocks/lna/rings.toml --gds build/gds
	$(PY) -m luzprim rings blocks/ptat/rings.toml --gds build/gds
	$(PY) -m luzprim rings blocks/ring_oscillator/rings.toml --gds build/gds

# The offset sigma at tt on the schematic against the extracted netlist of the last LNA sign-off.
check-offset:
	signoff sim signoff/lna.toml offset --schematic --corner tt > build/offset-schematic.txt 2>&1 || { cat build/offset-schematic.txt; exit 1; }
	$(PY) -m luzprim offset --schematic build/signoff/lna.sim.offset/spec/values.csv --extracted build/signoff/lna/spec/values.csv

# signoff gives each planted fault of a run an equal share of -j, and the LNA has six. At -j equal to
# the cores each fault gets one core, so the LNA's offset fault ran its 280 samples on one core of two
# for nine minutes after the other five had ended. At -j 12 every fault gets two cores, and on a
# 2-core machine the kernel shares them among the runs while more than two are going.
SIGNOFF_JOBS ?= $(shell cores=$$(nproc); echo $$(( cores > 12 ? cores : 12 )))

# A run that ends in FAIL or ERROR, or prints no verdict, stops make.
signoff: build
	@status=0; \
	for config in $(CONFIGS); do \
	  signoff run $$config -j $(SIGNOFF_JOBS) > build/signoff-$$(basename $$config .toml).txt 2>&1; code=$$?; \
	  cat build/signoff-$$(basename $$config .toml).txt; \
	  verdict=$$(tail -n 1 build/signoff-$$(basename $$config .toml).txt); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$code -eq 0 ] || status=1 ;; \
	    *) echo "make signoff: $$config ended with '$$verdict' (exit $$code)"; status=1 ;; \
	  esac; \
	done; \
	exit $$status

# the coupling table of the pairs, from the netlists of the last primitives run; RUN names that run
couplings:
	@test -n "$(RUN)" || { echo "make couplings: set RUN to the run that made build/signoff/primitives"; exit 1; }
	$(PY) -m luzprim couplings --run "$(RUN)" --output doc/diff_pair_couplings.md

# the gm/ID tables of the HV MOS devices, one ngspice run per core; CI does not sweep them
tables: $(VENV)/done
	$(PY) -m luzprim.sizing.sweep --out tables

# the LNA sizing from the tables, with its half circuit in ngspice at the limiting corners
sizing: $(VENV)/done
	$(PY) -m luzprim sizing --run "make sizing on $$(date -u +%Y-%m-%d), on the tables in tables/"

# the PTAT core's parameter set from its specification and the tables; CI does not size it
ptat-sizing: $(VENV)/done
	$(PY) -m luzprim.sizing.ptat --limits signoff/ptat.limits.toml --tables tables --params blocks/ptat/params.toml

# the LNA's specification table from the last run of signoff/lna.toml; RUN names that run
results:
	@test -n "$(RUN)" || { echo "make results: set RUN to the run that made build/signoff/lna"; exit 1; }
	$(PY) -m luzprim results --run "$(RUN)"

# the LNA's layout picture in the design document, drawn from the last build
picture:
	$(PY) -m luzprim picture build/gds/lna.gds doc/lna_layout.png

# One block's datasheet, BLOCK=lna unless set: CACE runs datasheets/BLOCK.yaml on views/BLOCK.spice at every
# corner of signoff/BLOCK.limits.toml into datasheets/BLOCK.md. CI does not run it.
$(VENV)/datasheet: $(VENV)/done pyproject.toml
	$(PY) -m pip install --quiet -e ".[datasheet]"
	touch $@

datasheet: $(VENV)/datasheet
	$(PY) -m luzprim datasheet --block $(BLOCK) --run "make datasheet BLOCK=$(BLOCK) on $$(date -u +%Y-%m-%d)" \
	  $(if $(wildcard benches/$(BLOCK)_extracted/$(BLOCK).toml),--extracted build/datasheet/$(BLOCK)-extracted.txt)

# The LNA's reported figures (swing, input common-mode range) on the extracted layout at every corner, with
# signoff sim on copies of their templates, saved for make datasheet. CI does not run it.
datasheet-extracted: build
	@mkdir -p build/datasheet
	@echo "run: make datasheet-extracted BLOCK=$(BLOCK) with $$(signoff --version) on $$(date -u +%Y-%m-%d)" \
	  > build/datasheet/$(BLOCK)-extracted.txt
	for bench in $(basename $(notdir $(wildcard benches/$(BLOCK)_extracted/*.sch))); do \
	  signoff sim benches/$(BLOCK)_extracted/$(BLOCK).toml $$bench >> build/datasheet/$(BLOCK)-extracted.txt 2>&1 \
	    || { cat build/datasheet/$(BLOCK)-extracted.txt; exit 1; }; \
	done
	cat build/datasheet/$(BLOCK)-extracted.txt

# one block's study benches at all 81 crossings of its corners on the extracted layout, BLOCK=lna unless set; CI does not run it
BLOCK ?= lna
crossings: build
	$(PY) -m luzprim crossings --block signoff/$(BLOCK).toml --run "make crossings BLOCK=$(BLOCK) with $$(signoff --version) on $$(date -u +%Y-%m-%d)"

clean:
	rm -rf build
