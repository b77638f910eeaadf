# jesspinedll

CONFIG := signoff/jesspinedll.toml
CORNER ?= tt

.PHONY: all meas unit test signoff pending lock line clean

all: meas

meas:
	$(MAKE) -C meas

unit:
	$(MAKE) -C meas test

# Unit tests, then the sign-off, then the open items
test: all unit
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

signoff: all
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

# Typical lock bench, the main job
lock: all
	CORNER=$(CORNER) bash bench/lock.sh

line: all
	CORNER=$(CORNER) bash bench/line.sh

clean:
	rm -rf build
