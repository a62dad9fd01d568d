# tilehop: the project's commands. `make setup loop` sets up and runs the main job (the loop bench at typical);
# `make test` runs the tests and the whole sign-off, as CI does.
PY      ?= python3
CORNER  ?= typ
CONFIG  := signoff/tilehop.toml

.PHONY: setup loop blocks loop-full tables plots test pytest signoff pending

setup:
	$(PY) -m pip install --quiet --no-cache-dir -r requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is missing"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff (the sign-off command) is missing"; exit 1; }

# The loop bench at one corner, through signoff (settling run and transistor run).
loop:
	signoff sim $(CONFIG) loop --corner $(CORNER)

# The block bench at one corner.
blocks:
	signoff sim $(CONFIG) blocks --corner $(CORNER)

# The whole transistor loop from a preset phase error, outside CI; its run time and result go to docs/loop-full.md.
loop-full:
	$(PY) -m tilehop.blocks --loop-full --corner $(CORNER)

# gm/ID and delay tables at the three corners (build/tables, summary in docs/tables.md).
tables:
	$(PY) -m tilehop.tables

# The committed PNG plots, from the runs in build/.
plots:
	$(PY) -m tilehop.plots

pytest:
	$(PY) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "---- signoff/pending: rows not met and parts not built yet ----"
	@cat signoff/pending

test: pytest pending signoff
