# ----------------------------------------------------------------------------
# Makefile : Gemtwin lane builds, benches and checks
# ----------------------------------------------------------------------------

PYTHON ?= python3
CORNER ?= tt
BLOCK   = $(PYTHON) -m gemtwin.block

.PHONY: deps lane lane-behavioural check test signoff channel reflection \
        clock divider rotator serializer txclock driver replica ctle ctle-cases \
        dac comparator retimer blocks

# ----------------------------------------------------------------------------
# Main jobs
# ----------------------------------------------------------------------------

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

lane: deps
	$(PYTHON) benches/lane.py --corner $(CORNER) --eye build/lane/$(CORNER)/eye.png

lane-behavioural: deps
	$(PYTHON) benches/lane.py --behavioural --corner $(CORNER)

check: deps test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/gemtwin.toml

# ----------------------------------------------------------------------------
# Channel
# ----------------------------------------------------------------------------

channel:
	$(PYTHON) -m gemtwin.channel --plot

reflection:
	$(PYTHON) -m gemtwin.channel --reflection
