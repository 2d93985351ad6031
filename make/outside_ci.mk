# runs too long for ci, with their results kept under OUTSIDE_CI_OUT
OUTSIDE_CI_CONFIG := signoff/outside_ci/jurel_gauge_outside_ci.toml
OUTSIDE_CI_OUT ?= build/outside_ci
OUTSIDE_CI_JOBS ?= 3
OUTSIDE_CI_SIM = nice -n 10 signoff sim $(OUTSIDE_CI_CONFIG) -j $(OUTSIDE_CI_JOBS)

CROSSING_CORNERS := ss_cold ff_hot_low ss_cold_fast_passives ff_hot_slow_passives
CROSSING_BENCHES := taps stack_powerup startup hold memory offset noise
CROSSING_SAMPLES ?= 0
DRIFT_SAMPLES ?= 30
NOISE_SEEDS ?= $(shell seq -s, 1 30)

# A line for each run under the folders $(1), with every "name = number" line of its log.
# No row judges these benches, so a run whose log has an error line or no figure sets
# status, which the recipe returns.
define outside_ci_table
	echo; for log in $$(ls $(1)/spec/*/*/run.log | sort -V); do \
	  run=$${log%/run.log}; run=$$(echo $$run | sed 's|.*/\([^/]*\)/spec/\([^/]*\)/\([^/]*\)$$|\2 \3|'); \
	  figures=$$(sed -n 's/^\([a-z][a-z0-9_]*\) = \([-+0-9.eE]*\)$$/\1=\2/p' $$log | tr '\n' ' '); \
	  if grep -qiE '^error|timestep too small' $$log || [ -z "$$figures" ]; then figures="FAILED $$figures"; status=1; fi; \
	  printf '%-44s %s\n' "$$run" "$$figures"; \
	done
endef

.PHONY: crossings offset-drift calibration-noise offset-before

# One corner a call, because the stack's own bench has no VDD and a call across
# several supplies refuses a deck that never uses {vdd}.
crossings: layout
	@mkdir -p $(OUTSIDE_CI_OUT)/crossings; status=0; \
	for corner in $(CROSSING_CORNERS); do \
	  $(OUTSIDE_CI_SIM) $(CROSSING_BENCHES) --corner $$corner --samples 0 --out $(OUTSIDE_CI_OUT)/crossings/$$corner \
	    > $(OUTSIDE_CI_OUT)/crossings/$$corner.log 2>&1 || status=1; \
	  cat $(OUTSIDE_CI_OUT)/crossings/$$corner.log; \
	  if [ $(CROSSING_SAMPLES) -gt 0 ]; then \
	    $(OUTSIDE_CI_SIM) offset --corner $$corner --samples $(CROSSING_SAMPLES) --out $(OUTSIDE_CI_OUT)/crossings/$${corner}_mismatch \
	      > $(OUTSIDE_CI_OUT)/crossings/$${corner}_mismatch.log 2>&1 || status=1; \
	    cat $(OUTSIDE_CI_OUT)/crossings/$${corner}_mismatch.log; \
	  fi; \
	done; \
	$(call outside_ci_table,$(OUTSIDE_CI_OUT)/crossings/*); \
	exit $$status

# the offset before trim of every mismatch sample at tt and ss_cold, which CI's offset
# bench leaves out to keep within its time
OFFSET_BEFORE_SAMPLES ?= 30
offset-before: layout
	@mkdir -p $(OUTSIDE_CI_OUT); status=0; \
	$(OUTSIDE_CI_SIM) offset_before --corner tt,ss_cold --samples $(OFFSET_BEFORE_SAMPLES) \
	  --out $(OUTSIDE_CI_OUT)/offset_before > $(OUTSIDE_CI_OUT)/offset_before.log 2>&1 || status=1; \
	cat $(OUTSIDE_CI_OUT)/offset_before.log; \
	$(call outside_ci_table,$(OUTSIDE_CI_OUT)/offset_before); \
	exit $$status

# calibrated at 0 C, read at 70 C with that trim, then recalibrated at 70 C
offset-drift: layout
	@mkdir -p $(OUTSIDE_CI_OUT); status=0; \
	$(OUTSIDE_CI_SIM) offset_drift --corner tt --samples $(DRIFT_SAMPLES) --out $(OUTSIDE_CI_OUT)/offset_drift \
	  > $(OUTSIDE_CI_OUT)/offset_drift.log 2>&1 || status=1; \
	cat $(OUTSIDE_CI_OUT)/offset_drift.log; \
	$(call outside_ci_table,$(OUTSIDE_CI_OUT)/offset_drift); \
	exit $$status

# the controller's votes with seeded comparator and kt/c noise, mismatch off, one run a seed
calibration-noise: layout
	@mkdir -p $(OUTSIDE_CI_OUT); status=0; \
	$(OUTSIDE_CI_SIM) calibration_noise --corner tt --samples 0 --at noise_seed=$(NOISE_SEEDS) \
	  --out $(OUTSIDE_CI_OUT)/calibration_noise > $(OUTSIDE_CI_OUT)/calibration_noise.log 2>&1 || status=1; \
	cat $(OUTSIDE_CI_OUT)/calibration_noise.log; \
	$(call outside_ci_table,$(OUTSIDE_CI_OUT)/calibration_noise); \
	exit $$status
