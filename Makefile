CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: sim test check layout signoff pending crossings clean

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

# LAYOUT
# Magic draws the macro and its blocks; finish.py marks the rppd bodies and cuts out each block.
layout: build/layout/kitemirror.gds

build/layout/kitemirror.gds: layout/kitemirror.tcl layout/finish.py
	rm -rf build/layout && mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kitemirror.tcl > build/magic.log 2>&1 || { tail -5 build/magic.log; exit 1; }
	python3 layout/finish.py $@

# CI
test: check layout signoff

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
