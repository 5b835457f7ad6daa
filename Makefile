# ------------------------------------------------------------------------------
# Makefile   hueco-bias build, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON   ?= python3
SIGNOFF  ?= signoff
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= typ
KLAYOUT  ?= KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -t
GDS      := build/gds/section_core.gds

.PHONY: all test unit gds signoff loop pending plots layout_plot tables crossings bands step step_loop step_loopgain clean

all: test

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: unit gds signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: pending gds
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------
gds: $(GDS)

$(GDS): layout/section_core.py layout/rows.py layout/bank.py
	$(KLAYOUT) -r layout/section_core.py -rd gds=$@

layout_plot: $(GDS)
	$(KLAYOUT) -r layout/section_core.py -rd gds=build/gds/plot.gds -rd png=doc/plots/section_core_layout.png

# ------------------------------------------------------------------------------
# Main job and design runs
# ------------------------------------------------------------------------------

loop: $(GDS)
	$(SIGNOFF) sim signoff/hueco_bias.toml loop --corner $(CORNER) --samples 0 --at fref=20e6 --at vstart=0 \
	  --at h3=0 --at h5=0 --at p3=0 --at p5=0

# A fref step of 1 % in the locked loop, against the loopgain bench's margin.
# signoff sim exits non-zero while any row misses, so run it as make -k step.
step: step_loop step_loopgain

step_loop: $(GDS)
	$(SIGNOFF) sim signoff/hueco_bias.toml loop -j 1 --corner $(CORNER) --samples 0 \
	  --at fref=20e6 --at fstep=0.01 --at vstart=-1 --at h3=0 --at h5=0 --at p3=0 --at p5=0 \
	  --out build/step/loop

step_loopgain: $(GDS)
	$(SIGNOFF) sim signoff/hueco_bias.toml loopgain -j 1 --corner $(CORNER) \
	  --at fref=20e6 --out build/step/loopgain

# ------------------------------------------------------------------------------
# Contribution tables, design runs outside CI
# ------------------------------------------------------------------------------
# Each table reruns the nominal bench once per device with 1 mV on its gate.
TABLES       := build/tables
CONTRIBUTION := $(PYTHON) tools/contribution.py --jobs 2

tables: doc/contributions/pair_fast_cold_5mhz.txt doc/contributions/pair_typ_20mhz.txt \
        doc/contributions/pair_slow_cold_20mhz.txt \
        doc/contributions/detector_fast_cold_5mhz.txt doc/contributions/detector_typ_20mhz.txt

doc/contributions/%_fast_cold_5mhz.txt: TCORNER := fast_cold
doc/contributions/%_fast_cold_5mhz.txt: TFREF   := 5e6
doc/contributions/%_typ_20mhz.txt:      TCORNER := typ
doc/contributions/%_typ_20mhz.txt:      TFREF   := 20e6
doc/contributions/%_slow_cold_20mhz.txt: TCORNER := slow_cold
doc/contributions/%_slow_cold_20mhz.txt: TFREF   := 20e6

doc/contributions/pair_%.txt:
	@mkdir -p doc/contributions
	$(SIGNOFF) sim signoff/hueco_bias.toml pair -j 1 --schematic --corner $(TCORNER) --samples 0 \
	  --at fref=$(TFREF) --out $(TABLES)/pair_$*
	$(CONTRIBUTION) $$(ls -d $(TABLES)/pair_$*/spec/pair/*/) --figure pair_err_pct \
	  --under xdut.xpair --under xdut.xpre --under xdut.xsig --under xdut.xbias --param trim=0 --fix vhold_v=vhold \
	  --out $(TABLES)/pair_$*/contribution --table $@ \
	  --title "Section pair, $*, nominal schematic (pair bench, tools/contribution.py)"

doc/contributions/detector_%.txt:
	@mkdir -p doc/contributions
	$(SIGNOFF) sim signoff/hueco_bias.toml multiplier -j 1 --corner $(TCORNER) --samples 0 \
	  --at fref=$(TFREF) --out $(TABLES)/detector_$*
	$(CONTRIBUTION) $$(ls -d $(TABLES)/detector_$*/spec/multiplier/*/) --figure zero_err_pct \
	  --under xpx --under xpy --under xmul --under xint \
	  --out $(TABLES)/detector_$*/contribution --table $@ \
	  --title "Detector, $*, nominal schematic (multiplier bench, tools/contribution.py)"

# ------------------------------------------------------------------------------
# Crossings of the corner ranges, design runs outside CI
# ------------------------------------------------------------------------------
CROSSINGS := slow_cold_high:ss:wcs:-20:3.6 fast_hot_low:ff:bcs:105:3.0 \
             slow_mos_fast_passives:ss:bcs:105:3.0 fast_mos_slow_passives:ff:wcs:-20:3.6
CROSSING_BENCHES := pair:fref=5e6 multiplier:fref=20e6 integrator: follower: \
                    refpath:fref=20e6 bias_startup:

crossings: $(GDS)
	@mkdir -p doc/results
	@echo "# make crossings: tools/crossing.py on a typ run of each bench, extracted section_core, other blocks schematic" > doc/results/crossings.txt
	@for bench in $(CROSSING_BENCHES); do \
	  name=$${bench%%:*}; at=$${bench#*:}; \
	  $(SIGNOFF) sim signoff/hueco_bias.toml $$name -j 1 --corner typ --samples 0 $${at:+--at $$at} \
	    --out build/crossings/$$name > /dev/null || echo "$$name typ run failed" >> doc/results/crossings.txt; \
	  run=$$(ls -d build/crossings/$$name/spec/$$name/*/ | head -1); \
	  for crossing in $(CROSSINGS); do \
	    set -- $$(echo $$crossing | tr ':' ' '); \
	    $(PYTHON) tools/crossing.py $$run --name "$$name $$1" --process $$2 --passives $$3 \
	      --temp=$$4 --vdd $$5 >> doc/results/crossings.txt 2>&1 \
	      || echo "$$name $$1 failed" >> doc/results/crossings.txt; \
	  done; \
	done
	@cat doc/results/crossings.txt

# ------------------------------------------------------------------------------
# Tuning range of each band, design run outside CI
# ------------------------------------------------------------------------------
BAND_CORNERS := typ slow_hot slow_cold fast_cold

bands: $(GDS)
	@mkdir -p doc/results
	@echo "# make bands: master f90 in MHz with vctrl at 0 V (low) and at vdd (high), extracted core, bands bench" > doc/results/bands.txt
	@for corner in $(BAND_CORNERS); do \
	  line=$$($(SIGNOFF) sim signoff/hueco_bias.toml bands -j 1 --corner $$corner --out build/bands/$$corner | grep '^bands '); \
	  case "$$line" in *f90_high_b0=*) echo "$$line" >> doc/results/bands.txt ;; \
	    *) echo "bands $$corner failed: $$line" >&2; exit 1 ;; esac; \
	done
	@cat doc/results/bands.txt

# The plots are drawn from the loop runs of the last whole signoff run.
RUNS := build/signoff/hueco_bias/spec/loop

plots:
	$(PYTHON) tools/plot_lock.py doc/plots/lock_typ.png \
	  "vctrl during lock, typ, extracted core (signoff run, loop bench)" \
	  "20 MHz from 0=$(RUNS)/typ_fref_20000000.0_vstart_0" \
	  "20 MHz from vdd=$(RUNS)/typ_fref_20000000.0_vstart_1" \
	  "5 MHz from 0=$(RUNS)/typ_fref_5000000.0_vstart_0" \
	  "5 MHz from vdd=$(RUNS)/typ_fref_5000000.0_vstart_1"

clean:
	rm -rf build
