CONFIG := signoff/coquina_rx.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ONEOFF := benches/oneoff.toml
JOBS ?= $(shell nproc)
CORNER ?= tt

.PHONY: all sim test pytest signoff pending bench layout layout-plot crossings noise-parts clean

all: test

sim:
	signoff sim $(CONFIG) chain --corner tt -j 2 --out build/sim/chain

bench:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j 2 --out build/sim/$(BENCH)

pytest:
	python3 -m pytest -q tests

signoff: layout
	@for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest layout signoff pending

layout:
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lna.py

layout-plot: layout
	KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot.py

CROSSINGS := ss_cold_high ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := lna_ac lna_sp trim tia_loop tia_start chain

# shortest bench of each block at each crossing, once and outside CI; every run's output goes to the log
crossings:
	@mkdir -p build/crossings
	@rm -f build/crossings/crossings.log
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "== $$bench at $$corner" | tee -a build/crossings/crossings.log; \
	    signoff sim $(ONEOFF) $$bench --corner $$corner --samples 0 -j 2 --out build/crossings/$${bench}_$$corner \
	      >> build/crossings/crossings.log 2>&1; \
	    echo "exit status $$?" >> build/crossings/crossings.log; \
	  done; \
	done
	@cat build/crossings/crossings.log

noise-parts:
	signoff sim $(ONEOFF) lna_noise_parts --corner tt --schematic -j 2 --out build/sim/lna_noise_parts

clean:
	rm -rf build
