# RECORDS FOR THE DATASHEET
# Too long for CI. Each writes its table under build/records.
.PHONY: leakage-range crossings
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

crossings: logic layout
	status=0; for corner in $(CROSSING_CORNERS); do \
	  signoff sim records/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j 4 \
	    --out build/records/crossings/$$corner || status=$$?; \
	done; \
	cat build/records/crossings/*/spec/values.csv; exit $$status
