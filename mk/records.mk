# RECORDS FOR THE DATASHEET
# Too long for CI. Each writes its table under build/records.
.PHONY: leakage-range crossings detector-hit
LEAKAGE_VALUES = 1n,3n,10n,30n,100n
LEAKAGE_CORNERS = tt ss_hot ss_cold ff_cold
LEAKAGE_JOBS = 2
LEAKAGE_ROWS = trim_code|undershoot|search_decisions|search_balance|gain|levels_headroom

# The whole channel, trimmed by its own logic, over the detector's leakage at every corner,
# with the pulse and levels benches for the gain and pa's headroom at the same leakage. Every
# corner runs even where one misses a row, and the target then fails.
leakage-range: logic layout
	status=0; for corner in $(LEAKAGE_CORNERS); do \
	  signoff sim signoff/channel.toml channel pulse levels --corner $$corner --samples 0 -j $(LEAKAGE_JOBS) \
	    --at ileak=$(LEAKAGE_VALUES) --out build/records/leakage/$$corner || status=$$?; \
	done; \
	for corner in $(LEAKAGE_CORNERS); do \
	  grep -E '^($(LEAKAGE_ROWS)),' build/records/leakage/$$corner/spec/values.csv \
	    || { echo "no figures from $$corner"; status=1; }; \
	done; exit $$status

# Each block's shortest bench once at every crossing of records/crossings.toml, every corner
# run even where one misses a row
CROSSING_CORNERS = ss_cold_passives_low ff_hot_low_supply ff_hot_passives_high ff_cold_passives_high
CROSSING_BENCHES = startup levels preamp_loop shaper_loop buffer_loop comparator pulse
CROSSING_JOBS = 4

crossings: logic layout
	status=0; for corner in $(CROSSING_CORNERS); do \
	  signoff sim records/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(CROSSING_JOBS) \
	    --out build/records/crossings/$$corner || status=$$?; \
	done; \
	cat build/records/crossings/*/spec/values.csv; exit $$status

# The channel bench with a 1 fC detector hit 2 us before the sample of trial HIT_TRIAL (the
# first by default), beside the same bench with no charge in the hit. The deck places the hit
# from the logic's own schedule.
HIT_TRIAL = 1
HIT_ROWS = hit_instant hit_code hit_undershoot hit_balance hit_decisions hit_trial_held

detector-hit: logic layout $(LOGIC_BUILD)/trim_schedule.inc
	status=0; signoff sim records/detector_hit.toml detector_hit --corner tt --samples 0 -j 2 \
	  --at qhit=0,1 --at hit_trial=$(HIT_TRIAL) --out build/records/detector_hit || status=$$?; \
	awk -F, -v names="$(HIT_ROWS)" '$$2 ~ /qhit=0/ { none[$$1] = $$3 } $$2 ~ /qhit=1/ { hit[$$1] = $$3 } \
	  END { count = split(names, name, " "); printf "%-16s %12s %12s\n", "row", "no hit", "1 fC hit"; \
	  for (i = 1; i <= count; i++) printf "%-16s %12s %12s\n", name[i], none[name[i]], hit[name[i]] }' \
	  build/records/detector_hit/spec/values.csv; exit $$status

$(LOGIC_BUILD)/trim_schedule.inc: $(LOGIC_RTL)
	mkdir -p $(@D)
	sed -n "s/.*localparam.*[[:space:]]\(WAIT_CYCLES\|TRIAL_CYCLES\|SAMPLE_END_STEP\)[[:space:]]*=[[:space:]]*\([0-9]*'d\)\{0,1\}\([0-9][0-9]*\)[[:space:]]*;.*/.param \L\1\E = \3/p" \
	  $< > $@
	test "$$(grep -c '^\.param' $@)" -eq 3 || { echo "$<: no WAIT_CYCLES, TRIAL_CYCLES or SAMPLE_END_STEP"; rm -f $@; exit 1; }
