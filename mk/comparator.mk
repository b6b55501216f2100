# COMPARATOR
.PHONY: comparator-sim comparator-corners comparator-mismatch
COMPARATOR_CORNERS = tt ss_hot ss_cold ff_cold

comparator-sim:
	signoff sim signoff/channel.toml comparator --corner tt --samples 0 -j 1 --out build/comparator/tt

comparator-corners:
	for corner in $(COMPARATOR_CORNERS); do \
	  signoff sim signoff/channel.toml comparator --corner $$corner --samples 0 -j 1 \
	    --out build/comparator/$$corner || exit 1; \
	done

comparator-mismatch:
	signoff sim signoff/channel.toml comparator --corner tt --samples 30 -j 2 --out build/comparator/mismatch

# The held caps float through every trial, and their charge is only as good as the
# integration, so the search is run again at a tight tolerance to show the same code.
.PHONY: channel-tight
channel-tight: logic
	signoff sim signoff/channel.toml channel --corner tt --schematic --samples 0 -j 1 \
	  --at reltol=1e-5 --out build/channel/tight
