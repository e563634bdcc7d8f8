CONFIG := signoff/coquina_rx.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ONEOFF := benches/oneoff.toml
JOBS ?= $(shell nproc)
CORNER ?= tt

.PHONY: all sim test pytest signoff pending bench layout layout-plot crossings noise-parts twotone sweeps plots clean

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

LONG := benches/long.toml
LONG_JOBS ?= 3
TWOTONE_LEVELS := -45,-39
BAND_LO := 4.90e9,4.95e9,5.00e9,5.05e9,5.10e9
IF_FREQUENCIES := 2.5e6,5e6,10e6,20e6,40e6
COMPRESSION_LEVELS := -55,-45,-36,-32,-30,-28,-26,-24,-20
MODEL_RUN ?= build/sim/model/spec/model/tt

# long runs at tt outside CI; each writes its log and results to build/long, failures too
twotone:
	@mkdir -p build/long
	@status=0; \
	signoff sim $(LONG) twotone --corner tt --at dbm=$(TWOTONE_LEVELS) -j 2 --out build/long/twotone \
	  > build/long/twotone.txt 2>&1 || status=1; \
	python3 -m coquina.sweeps report twotone build/long/twotone dbm=$(TWOTONE_LEVELS) \
	  >> build/long/twotone.txt 2>&1 || status=1; \
	cat build/long/twotone.txt; exit $$status

sweeps:
	@mkdir -p build/long
	@status=0; rm -f build/long/sweeps.txt; \
	for run in "lna_codes lna_codes" "band sweep lo=$(BAND_LO)" "if sweep fif=$(IF_FREQUENCIES)" \
	           "compression sweep dbm=$(COMPRESSION_LEVELS)"; do \
	  set -- $$run; \
	  echo "== $$1" >> build/long/sweeps.txt; \
	  signoff sim $(LONG) $$2 --corner tt $${3:+--at $$3} -j $(LONG_JOBS) --out build/long/$$1 \
	    >> build/long/sweeps.txt 2>&1 || status=1; \
	  python3 -m coquina.sweeps report $$1 build/long/$$1 $$3 >> build/long/sweeps.txt 2>&1 || status=1; \
	done; \
	cat build/long/sweeps.txt; exit $$status

# needs matplotlib
plots:
	@mkdir -p build/long
	@status=0; \
	python3 -m coquina.plots --long build/long --model $(MODEL_RUN) --out doc/plots \
	  > build/long/plots.txt 2>&1 || status=1; \
	cat build/long/plots.txt; exit $$status

clean:
	rm -rf build
