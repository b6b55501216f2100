.PHONY: all test sim clean
all:
test:
include $(wildcard mk/*.mk)
clean:
	rm -rf build

# WHOLE CHANNEL AT TYPICAL
# Its own folder, since signoff's default one holds the last whole run's report.
sim: logic layout
	signoff sim signoff/channel.toml channel --corner tt --samples 0 -j 1 --out build/sim
