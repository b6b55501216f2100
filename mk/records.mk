# RECORDS FOR THE DATASHEET
# Too long for CI. Each writes its table under build/records.
.PHONY: leakage-range crossings
LEAKAGE_VALUES = 1n,3n,10n,30n,100n

# The whole channel at typical, trimmed by its own logic, over the detector's leakage. A
# missed row still prints the table, and the target then fails.
leakage-range: logic layout
	status=0; signoff sim signoff/channel.toml channel --corner tt --samples 0 -j 5 \
	  --at ileak=$(LEAKAGE_VALUES) --out build/records/leakage || status=$$?; \
	cat build/records/leakage/spec/values.csv; exit $$status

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
