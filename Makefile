PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
SUGRID := $(BIN)/sugrid

.PHONY: all build check test layout-check size signoff clean

all: build signoff

$(BIN)/sugrid: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

build: $(SUGRID)
	$(SUGRID) build
	$(SUGRID) prim pair --w 24u --l 1u --fingers 8 --centroid ABBA --dummies 2
	$(SUGRID) prim mirror --ratio 3:1 --cascode --interdigitate
	$(SUGRID) prim hbt-array --ratio 1:8 --centroid
	$(SUGRID) prim pseudores --big 5u/20u --end 0.25u/0.25u --stages 4
	$(SUGRID) prim mim --c 50f --pair --dummies 1
	$(SUGRID) prim res --type rsil --value 21.5k

# layout alone from the sizes file already built, as the layout faults need
gds-%: build/sizes/%.json
	private=$$(mktemp -d) && KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout TMPDIR=$$private \
		klayout -zz -r sugrid/layout/build.py -rd root=. -rd sizes=$< -rd gds=build/gds/$*.gds; \
		status=$$?; rm -rf $$private; exit $$status

# one cell built by this tree's own package, as the faults that change sizes need
cell-%: $(SUGRID)
	PYTHONPATH=. $(BIN)/python -m sugrid.cli build $*

test: $(SUGRID)
	$(BIN)/pytest -q

layout-check: $(SUGRID)
	$(SUGRID) check --all build

# the amplifier's noise at 20 kHz by hand from one-device runs, against its budget
size: $(SUGRID)
	$(SUGRID) size

signoff:
	signoff run signoff/cvc.toml

check: build test layout-check signoff

clean:
	rm -rf build
