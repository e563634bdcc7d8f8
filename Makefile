CONFIG := signoff/coquina_rx.toml
JOBS ?= $(shell nproc)
CORNER ?= tt

.PHONY: all sim test pytest signoff pending bench clean

all: test

sim:
	signoff sim $(CONFIG) chain --corner tt -j 2 --out build/sim/chain

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j 2 --out build/sim/$(BENCH)

pytest:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG) -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest signoff pending

clean:
	rm -rf build
