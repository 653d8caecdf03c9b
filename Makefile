# Thorac power-on reset and brown-out macro

CONFIG = signoff/thorac.toml

.PHONY: all turnon test pytest signoff pending clean

# whole circuit at tt on the standard harvester
all: turnon

turnon:
	signoff sim $(CONFIG) turnon --corner tt

# what CI runs
test: pytest signoff pending

pytest:
	python3 -m pytest -q tests

signoff:
	@mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	tail -n 1 build/signoff.log | grep -q -E '^SIGNOFF (PASS|OPEN)'

pending:
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
