# amstick: the two commands of README.md, and the steps they are made of.
# Every target does its own set-up (scripts/setup.sh is idempotent).
PY := .venv/bin/python
export PYTHONDONTWRITEBYTECODE := 1

.PHONY: all test setup build grade score unmet bench update-views clean

# Main job: build every lab from source into its views, run its sign-off gates, grade every case.
all: setup
	$(PY) -m amstick build
	$(PY) -m amstick grade-all

# Tests (what CI runs).
test: setup
	$(PY) -m pytest -q -p no:cacheprovider -n auto --dist loadscope --durations=25 tests

setup:
	bash scripts/setup.sh

build: setup
	$(PY) -m amstick build

grade: setup
	$(PY) -m amstick grade-all

# One submission: make score LAB=am_inv_1 SUB=path/to/attempt.stick [OUT=folder]
score: setup
	@test -n "$(LAB)" -a -n "$(SUB)" || { echo "usage: make score LAB=lab SUB=file.stick [OUT=dir]"; exit 2; }
	$(PY) -m amstick grade $(LAB) $(SUB) $(if $(OUT),--out $(OUT))

unmet: setup
	$(PY) -m amstick unmet

bench: setup
	$(PY) -m amstick bench

# Regenerate the committed views (labs/*/*.mag .lef .v .cdl, lib/*.lib) from source.
update-views: setup
	$(PY) -m amstick build --update

clean:
	rm -rf build
