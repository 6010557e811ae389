# Nunap driver

BENCHES := sp_high sp_low p1db_high p1db_low power power_down burst bias_step two_tone overdrive_3g1 overdrive_6g5 overdrive_10g6 model
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typical test pytest signoff crossings paddle band-edge datasheet views layout layout-plot clean

# every bench at the typical corner, one ngspice thread each
typical: $(VENV)/ready layout
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	@echo "running $(BENCHES) at tt"
	@printf '%s\n' $(BENCHES) | xargs -P 4 -I{} sh -c 'signoff sim signoff/nunap.toml {} --corner tt --samples 0 > build/typical.{}.log 2>&1 && echo "{} done" || { echo "{} failed, see build/typical.{}.log"; exit 1; }'
	@python3 -m nunap.results $(BENCHES)

# unit tests beside the whole sign-off, since the driver's runs take most of the time
test: $(VENV)/ready
	@mkdir -p build
	@echo "running pytest in the background, log in build/pytest.log"
	@python3 -m pytest -q tests > build/pytest.log 2>&1 & tests=$$!; \
	$(MAKE) --no-print-directory signoff; status=$$?; \
	wait $$tests || { echo "pytest failed"; status=1; }; \
	echo "pytest:"; cat build/pytest.log; \
	exit $$status

pytest: $(VENV)/ready
	@echo "running pytest"
	@python3 -m pytest -q tests

# the drawn core and the held crossing beside the whole driver on its extracted netlist; all three always run
signoff: $(VENV)/ready layout
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	@echo "open items in signoff/pending:"
	@cat signoff/pending
	@echo "signoff run signoff/core.toml in the background, log in build/core.log"
	@echo "signoff run signoff/crossing.toml in the background, log in build/crossing.log"
	@signoff run signoff/core.toml > build/core.log 2>&1 & core=$$!; \
	signoff run signoff/crossing.toml > build/crossing.log 2>&1 & crossing=$$!; \
	echo "signoff run signoff/nunap.toml"; \
	status=0; \
	signoff run signoff/nunap.toml || status=1; \
	wait $$core || status=1; \
	wait $$crossing || status=1; \
	echo "signoff run signoff/core.toml:"; cat build/core.log; \
	echo "signoff run signoff/crossing.toml:"; cat build/crossing.log; \
	exit $$status

# the drawn core from layout/core.tcl, into build/layout
layout:
	@test -n "$(PYTHON_EXE)" || { echo "error: PYTHON_EXE does not name a Python with the klayout module"; exit 1; }
	@test -d "$(PDK_ROOT)/ihp-sg13g2" || { echo "error: the ihp-sg13g2 kit is not under PDK_ROOT"; exit 1; }
	@mkdir -p build/layout
	@rm -f build/layout/core.gds
	@echo "drawing the npn13G2 cells"
	@$(PYTHON_EXE) layout/npn.py build/layout
	@echo "drawing the core in Magic, log in build/layout/magic.log"
	@magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl < /dev/null > build/layout/magic.log 2>&1
	@grep -i "error" build/layout/magic.log && exit 1 || true
	@test -s build/layout/core.gds || { echo "error: Magic wrote no build/layout/core.gds"; tail -20 build/layout/magic.log; exit 1; }
	@grep "^drawing\|^wrote" build/layout/magic.log
	@$(PYTHON_EXE) layout/extblock.py build/layout/core.gds

# the plot of the drawn core for the documents
layout-plot: layout
	@$(PYTHON_EXE) layout/plot.py build/layout/core.gds doc/plots/core_layout.png

# the short benches at the crossings outside CI, three ngspice runs of one thread at a time
crossings: $(VENV)/ready
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	@rm -rf build/crossings
	@echo "running the crossings into build/crossings"
	@python3 -m nunap.crossings --runs | xargs -P 3 -L 1 sh -c 'config=$$0 bench=$$1 corner=$$2 out=$$3 log=$$4; shift 4; mkdir -p "$$(dirname "$$log")"; signoff sim "$$config" "$$bench" --corner "$$corner" "$$@" --samples 0 -j 1 --out "$$out" > "$$log" 2>&1; echo "$$out done, signoff exit $$?"'
	@python3 -m nunap.crossings

# the S-parameter benches over the shared paddle path at the five corners outside CI, three ngspice runs of one thread at a time
# with SCHEMATIC=1 the core is simulated from its schematic in place of the drawn layout
paddle: $(VENV)/ready $(if $(filter 1,$(SCHEMATIC)),,layout)
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	@rm -rf build/paddle
	@mkdir -p build/paddle
	@echo "running the paddle sweep into build/paddle/sweep, log in build/paddle/sweep.log"
	@signoff sim signoff/nunap.toml sp_high sp_low --corner tt,slow_cold,slow_hot,fast_cold,fast_hot --at paddle_inductance=0,2p,5p,10p,20p --samples 0 -j 3 --out build/paddle/sweep $(if $(filter 1,$(SCHEMATIC)),--schematic) > build/paddle/sweep.log 2>&1; echo "signoff exit $$?, which counts missed rows too"
	@python3 -m nunap.paddle

# the high-range P1dB benches at 3.1, 6.5 and 10.6 GHz at the five corners outside CI, three ngspice runs of one thread at a time
band-edge: $(VENV)/ready layout
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	@rm -rf build/band_edge
	@mkdir -p build/band_edge
	@git describe --always --dirty > build/band_edge/commit.txt
	@echo "running the band-edge benches on $$(cat build/band_edge/commit.txt) into build/band_edge"
	@python3 -m nunap.band_edge --runs | xargs -P 3 -L 1 sh -c 'bench=$$0 corner=$$1 out=$$2 log=$$3; mkdir -p "$$(dirname "$$log")"; signoff sim signoff/nunap.toml "$$bench" --corner "$$corner" --samples 0 -j 1 --out "$$out" > "$$log" 2>&1; echo "$$out done, signoff exit $$?"'
	@python3 -m nunap.band_edge

# the datasheet from a whole run of the driver, or from the run folder RUN without simulating
datasheet: $(VENV)/ready $(if $(RUN),,layout)
	@status=0; \
	if [ -z "$(RUN)" ]; then \
		command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }; \
		echo "signoff run signoff/nunap.toml"; \
		signoff run signoff/nunap.toml || status=1; \
	fi; \
	python3 -m nunap.datasheet --run $(or $(RUN),build/signoff/nunap) || exit 1; \
	exit $$status

# Touchstone files of both ranges at every corner, two ngspice runs of one thread at a time
views: $(VENV)/ready layout
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	@echo "writing the Touchstone views into build/views"
	@python3 -m nunap.views --out build/views --jobs 2

$(VENV)/ready: requirements.txt
	@echo "setting up $(VENV)"
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	@mkdir -p build
	@touch $@

clean:
	rm -rf build
