# Nunap driver

BENCHES := sp_high sp_low p1db_high power burst bias_step two_tone
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typical test pytest signoff clean

# every bench at the typical corner, one ngspice thread each
typical: $(VENV)/ready
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	@echo "running $(BENCHES) at tt"
	@printf '%s\n' $(BENCHES) | xargs -P 4 -I{} sh -c 'signoff sim signoff/nunap.toml {} --corner tt --samples 0 > build/typical.{}.log 2>&1 && echo "{} done" || { echo "{} failed, see build/typical.{}.log"; exit 1; }'
	@python3 -m nunap.results $(BENCHES)

# unit tests, then the whole sign-off
test: pytest signoff

pytest: $(VENV)/ready
	@echo "running pytest"
	@python3 -m pytest -q tests

signoff: $(VENV)/ready
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	@echo "open items in signoff/pending:"
	@cat signoff/pending
	signoff run signoff/nunap.toml

$(VENV)/ready: requirements.txt
	@echo "setting up $(VENV)"
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	@mkdir -p build
	@touch $@

clean:
	rm -rf build
