# Nunap driver

BENCHES := sp_high sp_low p1db_high power burst bias_step two_tone
VENV := .venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: typical test pytest signoff crossings clean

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

# the short benches at the crossings outside CI, three ngspice runs of one thread at a time
crossings: $(VENV)/ready
	@command -v signoff >/dev/null || { echo "error: signoff is not on PATH"; exit 1; }
	@rm -rf build/crossings
	@echo "running the crossings into build/crossings"
	@python3 -m nunap.crossings --runs | xargs -P 3 -L 1 sh -c 'config=$$0 bench=$$1 corner=$$2 out=$$3 log=$$4; shift 4; mkdir -p "$$(dirname "$$log")"; signoff sim "$$config" "$$bench" --corner "$$corner" "$$@" --samples 0 -j 1 --out "$$out" > "$$log" 2>&1; echo "$$out done, signoff exit $$?"'
	@python3 -m nunap.crossings

$(VENV)/ready: requirements.txt
	@echo "setting up $(VENV)"
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	@mkdir -p build
	@touch $@

clean:
	rm -rf build
