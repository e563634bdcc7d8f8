CONFIG := signoff/coquina_rx.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
ONEOFF := benches/oneoff.toml
JOBS ?= $(shell nproc)
CORNER ?= tt

GDS := build/gds/lna.gds
DRAWN := lna
# The kit's PCell library writes and then deletes a fixed file in the temporary folder at every start, so two
# draws that start together (signoff runs a fault's clean and planted copies side by side) can lose it. Each
# tree's draws use a temporary folder of their own.
DRAW := mkdir -p build/tmp && TMPDIR=$(CURDIR)/build/tmp KLAYOUT_PATH=$$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r

# every python3 that a recipe or a signoff post starts comes from build/venv, whatever python3 is first outside
VENV := build/venv
PYTHON_PACKAGES := numpy pytest klayout==0.30.8
PLOT_PACKAGES := matplotlib pillow
OUTSIDE_PATH := $(PATH)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
VENV_READY := $(VENV)/installed
PLOTS_READY := $(VENV)/installed-plots

.PHONY: all venv sim test pytest signoff pending bench layout antenna wide-space layout-plot crossings noise-parts twotone \
        sweeps plots rc rc-chain clean

all: test

venv: $(VENV_READY)

$(VENV_READY):
	rm -rf $(VENV)
	@PATH="$(OUTSIDE_PATH)" python3 -m venv $(VENV) || \
	  { echo "python3 -m venv failed; on Debian, install python3-venv" >&2; exit 1; }
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	touch $@

$(PLOTS_READY): $(VENV_READY)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check $(PLOT_PACKAGES)
	touch $@

sim: $(GDS) $(VENV_READY)
	signoff sim $(CONFIG) chain --corner tt -j 2 --out build/sim/chain

bench: $(GDS) $(VENV_READY)
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) -j 2 --out build/sim/$(BENCH)

pytest: $(VENV_READY)
	python3 -m pytest -q tests

signoff: layout $(VENV_READY)
	@for config in $(CONFIGS); do signoff run $$config -j $(JOBS) || exit 1; done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: pytest layout antenna wide-space signoff pending

# layout always redraws, and the simulating targets redraw only a missing or older GDS
layout:
	$(DRAW) layout/lna.py

$(GDS): layout/lna.py spice/lna.spice
	$(DRAW) layout/lna.py

ANTENNA_DECK := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py
ANTENNA := build/antenna

# the kit's antenna deck on every drawn cell, which signoff's drc leaves out
# the deck's python3 comes from the path that make started with, and must import klayout.db
antenna: layout
	@deck="$(ANTENNA_DECK)"; outside="$(OUTSIDE_PATH)"; \
	[ -f "$$deck" ] || { echo "make antenna: no antenna deck at $$deck" >&2; exit 1; }; \
	klayout_python=$$(IFS=:; for dir in $$outside; do \
	  if [ -n "$$dir" ] && [ -x "$$dir/python3" ] && "$$dir/python3" -c "import klayout.db" > /dev/null 2>&1; then \
	    echo "$$dir/python3"; break; \
	  fi; \
	done); \
	[ -n "$$klayout_python" ] || { echo "make antenna: no python3 on the outside PATH imports klayout.db" >&2; exit 1; }; \
	status=0; \
	for cell in $(DRAWN); do \
	  run=$(ANTENNA)/$$cell; \
	  rm -rf $$run; mkdir -p $$run; \
	  "$$klayout_python" "$$deck" --path=build/gds/$$cell.gds --topcell=$$cell --antenna_only --mp=1 --run_dir=$$run \
	    > $$run/deck.log 2>&1; \
	  deck_status=$$?; \
	  python3 -m coquina.antenna $$cell $$run/$${cell}_$${cell}_antenna.lyrdb || status=1; \
	  if [ $$deck_status != 0 ]; then \
	    echo "make antenna: the deck exited with status $$deck_status on $$cell, see $$run/deck.log" >&2; status=1; \
	  fi; \
	done; \
	exit $$status

# TM2.bR with the spaces inside one polygon, which the kit's deck and so signoff's drc pass over
wide-space: layout $(VENV_READY)
	@status=0; for cell in $(DRAWN); do python3 -m coquina.wide_space $$cell build/gds/$$cell.gds || status=1; done; \
	exit $$status

layout-plot: layout
	$(DRAW) layout/plot.py

CROSSINGS := ss_cold_high ff_hot_low ss_bcs ff_wcs
CROSSING_BENCHES := lna_ac lna_sp trim tia_loop tia_start chain

# shortest bench of each block at each crossing, once and outside CI; every run's output goes to the log
crossings: $(GDS) $(VENV_READY)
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

noise-parts: $(GDS) $(VENV_READY)
	signoff sim $(ONEOFF) lna_noise_parts --corner tt --schematic -j 2 --out build/sim/lna_noise_parts

LONG := benches/long.toml
LONG_JOBS ?= 3
TWOTONE_LEVELS := -45,-39
BAND_LO := 4.90e9,4.95e9,5.00e9,5.05e9,5.10e9
IF_FREQUENCIES := 2.5e6,5e6,10e6,20e6,40e6
COMPRESSION_LEVELS := -55,-45,-36,-32,-30,-28,-26,-24,-20
MODEL_RUN ?= build/sim/model/spec/model/tt

# long runs at tt outside CI; each writes its log and results to build/long, failures too
twotone: $(GDS) $(VENV_READY)
	@mkdir -p build/long
	@status=0; \
	signoff sim $(LONG) twotone --corner tt --at dbm=$(TWOTONE_LEVELS) -j 2 --out build/long/twotone \
	  > build/long/twotone.txt 2>&1 || status=1; \
	python3 -m coquina.sweeps report twotone build/long/twotone dbm=$(TWOTONE_LEVELS) \
	  >> build/long/twotone.txt 2>&1 || status=1; \
	cat build/long/twotone.txt; exit $$status

sweeps: $(GDS) $(VENV_READY)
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

# reads the long runs and the model's run, and simulates nothing
plots: $(PLOTS_READY)
	@mkdir -p build/long
	@status=0; \
	python3 -m coquina.plots --long build/long --model $(MODEL_RUN) --out doc/plots \
	  > build/long/plots.txt 2>&1 || status=1; \
	cat build/long/plots.txt; exit $$status

RC := build/rc
RC_CORNERS := tt,ss_hot
RC_BENCHES := lna_ac lna_noise lna_sp
empty :=
space := $(empty) $(empty)
comma := ,

# the lna cell extracted with wire and via resistance beside its capacitance-only figures, outside CI;
# old results go first, so that a failed run leaves nothing to compare
rc: $(GDS) $(VENV_READY)
	@rm -rf $(RC)/c_lna $(RC)/rc_lna $(RC)/c_rx $(RC)/rc_rx $(RC)/extract $(RC)/extracted $(RC)/rc.txt $(RC)/rc.log
	@mkdir -p $(RC)
	@status=0; \
	{ python3 -m coquina.rc config $(CONFIG) $(RC)/coquina_rx_rc.toml && \
	  python3 -m coquina.rc config signoff/lna.toml $(RC)/lna_rc.toml && \
	  signoff validate $(RC)/coquina_rx_rc.toml && signoff validate $(RC)/lna_rc.toml && \
	  signoff extract $(RC)/lna_rc.toml lna --out $(RC)/extract --to $(RC)/extracted; } >> $(RC)/rc.log 2>&1 || status=1; \
	signoff sim signoff/lna.toml lna_match --corner $(RC_CORNERS) -j 2 --out $(RC)/c_lna >> $(RC)/rc.log 2>&1 || status=1; \
	signoff sim $(RC)/lna_rc.toml lna_match --corner $(RC_CORNERS) -j 2 --out $(RC)/rc_lna >> $(RC)/rc.log 2>&1 || status=1; \
	signoff sim $(CONFIG) $(RC_BENCHES) --corner $(RC_CORNERS) --samples 0 -j 2 --out $(RC)/c_rx \
	  >> $(RC)/rc.log 2>&1 || status=1; \
	signoff sim $(RC)/coquina_rx_rc.toml $(RC_BENCHES) --corner $(RC_CORNERS) --samples 0 -j 2 --out $(RC)/rc_rx \
	  >> $(RC)/rc.log 2>&1 || status=1; \
	echo "make rc at commit $$(git describe --always --dirty 2>/dev/null || echo unknown)" > $(RC)/rc.txt; \
	python3 -m coquina.rc compare --corners $(RC_CORNERS) --runs $(RC)/c_lna $(RC)/rc_lna lna_match \
	  --runs $(RC)/c_rx $(RC)/rc_rx $(subst $(space),$(comma),$(RC_BENCHES)) >> $(RC)/rc.txt 2>&1 || status=1; \
	echo >> $(RC)/rc.txt; \
	python3 -m coquina.paths $(RC)/extracted/lna.spice >> $(RC)/rc.txt 2>&1 || status=1; \
	cat $(RC)/rc.txt; \
	[ $$status = 0 ] || echo "make rc: a step failed, see $(RC)/rc.log" >&2; \
	exit $$status

# the chain at tt both ways, about 7 minutes capacitance-only and 18 with resistance
rc-chain: $(GDS) $(VENV_READY)
	@rm -rf $(RC)/c_chain $(RC)/rc_chain $(RC)/chain.txt $(RC)/chain.log
	@mkdir -p $(RC)
	@status=0; \
	python3 -m coquina.rc config $(CONFIG) $(RC)/coquina_rx_rc.toml >> $(RC)/chain.log 2>&1 || status=1; \
	signoff sim $(CONFIG) chain --corner tt -j 2 --out $(RC)/c_chain >> $(RC)/chain.log 2>&1 || status=1; \
	signoff sim $(RC)/coquina_rx_rc.toml chain --corner tt -j 2 --out $(RC)/rc_chain >> $(RC)/chain.log 2>&1 || status=1; \
	echo "make rc-chain at commit $$(git describe --always --dirty 2>/dev/null || echo unknown)" > $(RC)/chain.txt; \
	python3 -m coquina.rc compare --corners tt --runs $(RC)/c_chain $(RC)/rc_chain chain >> $(RC)/chain.txt 2>&1 || status=1; \
	cat $(RC)/chain.txt; \
	[ $$status = 0 ] || echo "make rc-chain: a step failed, see $(RC)/chain.log" >&2; \
	exit $$status

clean:
	rm -rf build
