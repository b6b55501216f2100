# COMPARATOR
.PHONY: comparator-sim comparator-corners comparator-mismatch
sim: comparator-sim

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
