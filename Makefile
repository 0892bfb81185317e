# cieq receiver lane
PYTHON := .venv/bin/python
STAMP := .venv/.installed
CORNER ?= tt

.PHONY: venv lane lane-behavioural lane-bulk codes plots unit signoff test clean

$(STAMP): requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(STAMP)

# the transistor lane at one corner, with a small picture of its samples
lane: venv
	$(PYTHON) benches/lane.py --corner $(CORNER) --plot doc/plots/eye_$(CORNER).png

# the same bench on behavioural stand-ins (never a signoff bench)
lane-behavioural: venv
	$(PYTHON) benches/lane.py --corner tt --behavioural

# DR-10: the tt lane with the whole bulk delay of the line, to compare with 0.5 ns
lane-bulk: venv
	$(PYTHON) benches/lane.py --corner tt --bulk

# codes and sampling phase of the first lane, from the tt pulse response
codes: venv
	$(PYTHON) -m model.codes --corner tt --out model/codes_tt.toml

plots: venv
	$(PYTHON) -m model.channel --plot doc/plots/channel_loss.png

unit: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run signoff/cieq.toml

# unit tests, then the whole sign-off, then the open items; fails on SIGNOFF FAIL or ERROR
test: venv
	command -v ngspice >/dev/null || { echo "ngspice is not installed" >&2; exit 1; }
	command -v signoff >/dev/null || { echo "signoff is not installed" >&2; exit 1; }
	$(PYTHON) -m pytest -q tests
	status=0; signoff run signoff/cieq.toml || status=$$?; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
