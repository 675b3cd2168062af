# ==============================================================================
# Makefile
# Build, test and sign off figring
# ==============================================================================

PYTHON   ?= python3
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt

.PHONY: setup test pytest signoff pending osc tables blocks crossings drain-mismatch band-mismatch standby-split settle-scan records plots layout layout-plot clean

# ------------------------------------------------------------------------------
# Set-up and the test command
# ------------------------------------------------------------------------------

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test: pytest layout signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

# ------------------------------------------------------------------------------
# Main job and design runs
# ------------------------------------------------------------------------------

osc: setup layout
	signoff sim signoff/figring.toml osc --corner $(CORNER)

tables:
	$(PYTHON) -m figring.tables --corner $(CORNER)

blocks:
	$(PYTHON) -m figring.spice benches/blocks/core_bias.sp --corner $(CORNER)
	$(PYTHON) -m figring.spice benches/blocks/dac.sp       --corner $(CORNER)
	$(PYTHON) -m figring.spice benches/blocks/driver.sp    --corner $(CORNER)
	$(PYTHON) -m figring.spice benches/blocks/detect.sp    --corner $(CORNER)

crossings:
	for corner in ss_hot ff_cold ff_hot_low ss_cold_high ss_bcs ff_wcs; do \
	  $(MAKE) --no-print-directory blocks CORNER=$$corner; \
	done

drain-mismatch:
	$(PYTHON) benches/drain_mismatch.py --corner ss_cold --set temp=105 vdd=1.26 --draws 30

standby-split:
	for corner in tt ss_cold ff_hot; do \
	  $(PYTHON) -m figring.spice benches/blocks/standby_split.sp --corner $$corner; \
	done

band-mismatch: layout
	signoff sim signoff/crossings/figring.toml band --corner ss_mismatch --samples 10 -j 5 --out build/crossings/band_mismatch

# Enable settling at the trimmed codes through the top-end pull's onset, at
# each process and the four corners of temperature and supply.
settle-scan: layout
	$(PYTHON) benches/settle_scan.py run -j 6
	$(PYTHON) benches/settle_scan.py report

# Trim yield and tuning curves through the model, from block runs on the
# extracted core that a short sign-off run builds first.
records: layout
	signoff sim signoff/figring.toml standby --corner tt --samples 0 --out build/records_netlists
	$(PYTHON) benches/records.py run --netlists build/records_netlists/netlists -j 6
	$(PYTHON) benches/records.py report

plots:
	$(PYTHON) -m figring.plots

layout:
	$(PYTHON) layout/core.py

layout-plot: layout
	$${PYTHON_EXE:-python3} layout/plot.py

clean:
	rm -rf build
