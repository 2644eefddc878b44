# lovage-lna

PYTHON ?= python3
CONFIG = signoff/lovage_lna.toml
BENCHES = noise sparam stability enable power_up tone

.PHONY: signoff test unit cpu pending

# whole sign-off run, every bench at every corner
signoff:
	signoff run $(CONFIG)

# measurement-code tests, then the sign-off
test: unit signoff

unit:
	$(PYTHON) -m pytest -v tests

# CPU seconds of one run of each bench at the typical corner, without mismatch samples
cpu:
	@for bench in $(BENCHES); do \
		/usr/bin/time -f "$$bench: %U s user, %S s system" \
			signoff sim $(CONFIG) $$bench --corner tt_027C_1v80 --samples 0 > /dev/null || exit 1; \
	done

pending:
	@cat signoff/pending
