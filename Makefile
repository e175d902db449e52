CONFIGS := $(wildcard signoff/*.toml)
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CELLS := gm_in gm_fb gm_out cmfb bias
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: sim test check layout picture datasheet signoff pending crossings crossings-drawn records records-source records-linearity records-iip3 clean

# MAIN JOB
# The benches simulate the extracted blocks, so the drawing comes first.
sim: layout
	signoff sim signoff/kitemirror.toml func sparam --corner tt --samples 0

# OUTSIDE CI
crossings:
	benches/crossings.sh sparam
	benches/crossings.sh headroom
	benches/crossings.sh func
	benches/crossings.sh loop loop_margin.py
	benches/crossings.sh ramp ripple.py
	benches/crossings.sh iip3_lo iip3.py

# RECORDS
# the model's linearity records at tt, and the transistors' IIP3 beside the model's at each corner
records-linearity:
	python3 model/records.py linearity --corner tt

records-iip3:
	python3 model/records.py beside --corner tt --corner ss_hot --corner ss_cold --corner ff_cold

records: records-source records-linearity records-iip3

# The loop and func benches on the extracted blocks with the source open, shorted and at its own
# 50 ohm a side. signoff sim exits non-zero when a row misses, which these cases may, so its log is
# judged by records_source.py, which fails on every figure that a run did not print.
records-source:
	mkdir -p build/records
	signoff sim signoff/kitemirror.toml loop func --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j 2 \
		--at rsource=1e9,1e-3,50 --out build/records/source >build/records/source.log 2>&1 \
		|| echo "records-source: signoff sim exited non-zero, see build/records/source.log"
	python3 benches/records_source.py build/records/source.log build/records/source.csv

# LAYOUT
# Magic draws the macro and its blocks; finish.py marks the rppd bodies and cuts out each block.
# The macro's LVS netlist is circuits/kitemirror.spice without its wire estimates, which are
# not drawn objects. Each extracted netlist then has its fingers merged (layout/merge.py), and
# the signoff configurations simulate those.
layout: build/layout/kitemirror.gds

build/layout/kitemirror.gds: layout/kitemirror.tcl layout/finish.py layout/merge.py layout/extract.toml circuits/*.spice
	rm -rf build/layout && mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/kitemirror.tcl > build/magic.log 2>&1 || { tail -5 build/magic.log; exit 1; }
	python3 layout/finish.py $@
	sed -e '/cparasitic/d' -e 's|^\.include |.include ../../circuits/|' circuits/kitemirror.spice > build/layout/kitemirror.spice
	rm -rf build/extracted build/merged && mkdir -p build/merged
	signoff extract layout/extract.toml || echo "layout: a cell does not match its schematic; signoff's lvs will name it"
	for cell in $(CELLS) kitemirror; do \
		[ ! -s build/extracted/$$cell.spice ] || python3 layout/merge.py build/extracted/$$cell.spice build/merged/$$cell.spice || exit 1; \
	done

crossings-drawn: layout
	DRAWN=1 benches/crossings.sh sparam
	DRAWN=1 benches/crossings.sh ranges
	DRAWN=1 benches/crossings.sh iip3_lo iip3.py

# the layout picture of the datasheet and the design notes
picture: layout
	python3 layout/picture.py build/layout/kitemirror.gds doc/layout.png

# DATASHEET
# doc/plots.py runs the sparam and noise benches itself and reads the reports of the last whole
# signoff run of each configuration, and the model's records from RECORDS.
RECORDS ?= build/records

datasheet:
	/usr/bin/python3 -c 'import matplotlib' 2>/dev/null || { apt-get update -qq && apt-get install -y python3-matplotlib; }
	/usr/bin/python3 doc/plots.py --records $(RECORDS)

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
