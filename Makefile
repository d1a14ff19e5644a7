PYTHON ?= .venv/bin/python

.PHONY: all views test frame

all: frame

frame:
	mkdir -p build
	$(PYTHON) -c "from talshift.template import read_io_lef; f = read_io_lef(); print('slice width', f.pad_width, 'um, spacer width', f.site_width, 'um, pad', f.pins['pad'], 'padres', f.pins['padres'])" | tee build/frame.txt

test: all
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending:"
	@cat signoff/pending
