CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: sim test check signoff pending crossings clean

# MAIN JOB
sim:
	signoff sim signoff/kitemirror.toml func sparam --corner tt --samples 0

# OUTSIDE CI
crossings:
	benches/crossings.sh sparam
	benches/crossings.sh headroom
	benches/crossings.sh func
	benches/crossings.sh loop loop_margin.py
	benches/crossings.sh ramp ripple.py

# CI
test: check signoff

check:
	python3 -m unittest discover -s tests -t . -v

signoff: pending
	@for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "== open items (signoff/pending)"
	@grep -v '^#' signoff/pending | grep . || echo "none"

clean:
	rm -rf build
