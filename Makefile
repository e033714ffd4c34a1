PYTHON ?= python3
VENV := .venv
BIN := $(VENV)/bin
SUGRID := $(BIN)/sugrid

.PHONY: all build check test layout-check signoff clean

all: build signoff

$(BIN)/sugrid: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

build: $(SUGRID)
	$(SUGRID) build
	$(SUGRID) prim pair --w 24u --l 1u --fingers 8 --centroid ABBA --dummies 2
	$(SUGRID) prim mirror --ratio 3:1 --cascode --interdigitate

test: $(SUGRID)
	$(BIN)/pytest -q

layout-check: $(SUGRID)
	$(SUGRID) check --all build

signoff:
	signoff run signoff/cvc.toml

check: build test layout-check signoff

clean:
	rm -rf build
