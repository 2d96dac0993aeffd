# ------------------------------------------------------------------------------
#  Makefile    iffy-bounds build, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= /usr/bin/python3
VENV    := .venv
PY      := $(VENV)/bin/python
CORNERS := tt ss ff

.PHONY: venv lib check test signoff pending clean

venv: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------------------
#  Library
# ------------------------------------------------------------------------------

lib: venv
	$(PY) -m iffy lib $(addprefix --corner ,$(CORNERS))

# ------------------------------------------------------------------------------
#  Tests and sign-off
# ------------------------------------------------------------------------------

test: venv
	$(PY) -m pytest -q

pending: venv
	$(PY) -m iffy pending

signoff: lib
	signoff run signoff/lpflow.toml

# pytest runs on one core, so it shares the machine with signoff, and its log
# follows signoff's verdict. The histograms are drawn from a passed run only.
check: lib
	$(PY) -m iffy pending
	$(PY) -m pytest -q > build/pytest.log 2>&1 & tests=$$!; \
	signoff run signoff/lpflow.toml; verdict=$$?; drawn=0; \
	if test $$verdict -eq 0; then \
	  $(PY) -m iffy histograms --run "make check of $$(git rev-parse --short HEAD)"; drawn=$$?; \
	fi; \
	wait $$tests; passed=$$?; cat build/pytest.log; \
	test $$verdict -eq 0 && test $$passed -eq 0 && test $$drawn -eq 0

clean:
	rm -rf build
