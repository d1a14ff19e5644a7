PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff

CELLS = pitch_filler
VIEWS = $(CELLS:%=cells/%.spice) $(CELLS:%=lef/%.lef) doc/template_derivation.rst
BUILT = $(CELLS:%=build/cells/%.spice) $(CELLS:%=build/lef/%.lef) $(CELLS:%=build/gds/%.gds) build/doc/template_derivation.rst
SOURCES = $(wildcard talshift/*.py) $(wildcard cells/*.py)

.PHONY: all views test unit signoff

all: $(BUILT)

$(BUILT) &: $(SOURCES)
	$(PYTHON) -m talshift build --out build

views: all
	for cell in $(CELLS); do cp build/cells/$$cell.spice cells/ && cp build/lef/$$cell.lef lef/; done
	cp build/doc/template_derivation.rst doc/

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run signoff/talshift.toml

test: all
	@start=$$(date +%s); $(PYTHON) -m pytest -q tests; status=$$?; \
	echo "stage unit tests: $$(( $$(date +%s) - start )) s"; \
	start=$$(date +%s); $(SIGNOFF) run signoff/talshift.toml; signed=$$?; \
	echo "stage signoff run talshift: $$(( $$(date +%s) - start )) s"; \
	echo "signoff/pending:"; cat signoff/pending; \
	test $$status -eq 0 && test $$signed -eq 0
