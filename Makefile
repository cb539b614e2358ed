# ----------------------------------------------------------------------
# Makefile                  build, test and sign off Yanbal
# ----------------------------------------------------------------------

SHELL   := bash
PYTHON  ?= python3
BUILD   := build

# short form: every configuration but the LNA's full form and crossings
CONFIGS := $(filter-out lna_full lna_crossings,$(patsubst signoff/%.toml,%,$(filter-out %.limits.toml,$(wildcard signoff/*.toml))))

.PHONY: install netlists layout benches views test signoff primitives datasheet sizing characterise \
        crossings dac budget rules

# ----------------------------------------------------------------------
# Install
# ----------------------------------------------------------------------

install: $(BUILD)/installed

$(BUILD)/installed: pyproject.toml
	$(PYTHON) -m pip install --quiet --editable '.[test]'
	mkdir -p $(BUILD) && touch $@

# ----------------------------------------------------------------------
# Views from source
# ----------------------------------------------------------------------

netlists: install
	rm -rf $(BUILD)/netlists
	$(PYTHON) -m yanbal.build netlists --out $(BUILD)/netlists

layout: install
	$(PYTHON) -m yanbal.build layout --out $(BUILD)/mag

benches: install
	$(PYTHON) -m yanbal.build benches --out $(BUILD)/benches

# committed views, written again from a fresh build
views: netlists
	mkdir -p netlists
	rm -f netlists/*.spice
	cp $(BUILD)/netlists/*.spice netlists/

# ----------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------

test: install
	$(PYTHON) -m pytest -q

# each configuration's CPU time printed after its verdict
signoff: netlists layout benches
	@failed=""; \
	for config in $(CONFIGS); do \
	    TIMEFORMAT="=== signoff $$config CPU %U s user, %S s system"; \
	    { time signoff run signoff/$$config.toml | tee $(BUILD)/signoff-$$config.txt; } 2>&1; \
	    verdict=$$(tail -n 1 $(BUILD)/signoff-$$config.txt); \
	    case "$$verdict" in \
	        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
	        *) failed="$$failed $$config" ;; \
	    esac; \
	done; \
	if [ -n "$$failed" ]; then echo "sign-off failed:$$failed"; exit 1; fi

# full form of the LNA, outside CI
characterise: netlists layout benches
	signoff run signoff/lna_full.toml | tee $(BUILD)/signoff-lna_full.txt
	$(PYTHON) -m yanbal.rules $(BUILD)/signoff/lna_full --pending signoff/pending

# short form and the six crossings, on the view of signoff/lna.toml, outside CI
crossings: netlists layout benches
	signoff run signoff/lna_crossings.toml | tee $(BUILD)/signoff-lna_crossings.txt
	$(PYTHON) -m yanbal.rules $(BUILD)/signoff/lna-crossings --pending signoff/pending

# ----------------------------------------------------------------------
# Calibration range rules on the last sign-off run
# ----------------------------------------------------------------------

rules: install
	$(PYTHON) -m yanbal.rules $(BUILD)/signoff/lna --pending signoff/pending

# ----------------------------------------------------------------------
# Primitives' sign-off for the sizing
# ----------------------------------------------------------------------
# A failed run still leaves its report, so the verdict is read from the
# run's last line and a failure stops the sizing with one line.

primitives: netlists layout benches
	@signoff run signoff/primitives.toml > $(BUILD)/signoff-primitives.txt 2>&1; \
	verdict=$$(tail -n 1 $(BUILD)/signoff-primitives.txt); \
	case "$$verdict" in \
	    "SIGNOFF PASS"*) echo "$$verdict" ;; \
	    *) echo "primitives sign-off did not pass, see $(BUILD)/signoff-primitives.txt"; exit 1 ;; \
	esac

# ----------------------------------------------------------------------
# Datasheets from the last sign-off run
# ----------------------------------------------------------------------

datasheet: install
	$(PYTHON) -m yanbal.datasheet primitives --run $(BUILD)/signoff/primitives --out doc/primitives.rst

# DAC steps where the code is set, on the schematic and extracted parts
dac: install
	$(PYTHON) -m yanbal.dac --doc doc/dac.rst

# LNA sizing report, on the primitives' sign-off run
sizing: primitives
	$(PYTHON) -m yanbal.sizing --doc doc/sizing.rst

# ----------------------------------------------------------------------
# Simulation budget on the extracted parts, outside CI
# ----------------------------------------------------------------------
# The two-tone study runs its settings side by side, then every stage
# runs alone; the datasheet reads a saved .ci/run output as well.

CI_RUN    ?= $(BUILD)/ci-run.txt
CI_COMMIT ?= not named
CI_DATE   ?= not named

budget: install
	$(PYTHON) -m yanbal.budget tones
	$(PYTHON) -m yanbal.budget stages
	$(PYTHON) -m yanbal.budget doc --ci $(CI_RUN) --ci-commit "$(CI_COMMIT)" --ci-date "$(CI_DATE)"
