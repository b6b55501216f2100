.PHONY: all test sim clean
all:
test:
include $(wildcard mk/*.mk)
clean:
	rm -rf build

# WHOLE CHANNEL AT TYPICAL
sim: logic
	signoff sim signoff/channel.toml channel --corner tt --samples 0
