# Set-up, tests and the main job on a fresh machine: 'make test' and 'make char'.

PYTHON ?= python3
VENV := .venv
CELLS := sg13g2_inv_1,sg13g2_nand2_2,sg13g2_a21oi_1,sg13g2_o21ai_1,sg13g2_xor2_1,sg13g2_mux2_1,sg13g2_buf_8
CORNERS := typ_nom_25,slow_nom_125,fast_nom_-40,slow_0.6_-55
# -j takes at most 64 ngspice runs at once.
JOBS ?= $(shell n=$$(nproc); echo $$(( n < 64 ? n : 64 )))

.PHONY: venv test test-built extract char switching paths effort adders signoff

venv: $(VENV)/installed

$(VENV)/installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir --upgrade pip
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir -e '.[test]'
	touch $@

# The fast suite needs no built file. The tests marked built read what 'char' makes.
test: venv
	$(VENV)/bin/python -m pytest -q -m "not built"

test-built: char
	$(VENV)/bin/python -m pytest -q -m built

extract:
	signoff extract signoff/egcarry.toml

# char exits 3 when it leaves a cell out; signoff then judges that against signoff/pending.
char: venv extract
	$(VENV)/bin/python -m egcarry char --cells $(CELLS) --corners $(CORNERS) -j $(JOBS)

# The switching-energy gate on what 'char' built: 5 % or 1 fJ at unseen points.
switching:
	$(VENV)/bin/python -m egcarry switching --cells $(CELLS) --corners $(CORNERS) -j $(JOBS)

# The paths of tests/cases/paths by OpenSTA on what 'char' built and by ngspice: 10 % on each
# whole path, and the stages past 10 % against signoff/pending.
paths:
	$(VENV)/bin/python -m egcarry paths --corners $(CORNERS) -j $(JOBS)

# Logical effort g and p from what 'char' built, build/effort/CORNER.csv.
effort:
	$(VENV)/bin/python -m egcarry effort --corners $(CORNERS) -j $(JOBS)

signoff:
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/egcarry.toml
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/egcarry_corner_libs.toml
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/egcarry_edges.toml
	PATH=$(CURDIR)/$(VENV)/bin:$$PATH signoff run signoff/egcarry_edges_corner_libs.toml

# Both adders at every width on what 'char' and 'effort' built: proofs, binding, recount, the small
# design, and at 32 bits the wires, OpenSTA, the path deck's 10 % gate and the LE estimate.
adders:
	for width in 8 16 64; do $(VENV)/bin/python -m egcarry adders --width $$width --corners $(CORNERS) --without-timing || exit 1; done
	$(VENV)/bin/python -m egcarry adders --width 32 --corners $(CORNERS) -j $(JOBS)
