CONFIG := signoff/tubahold.toml
export PATH := $(CURDIR)/.venv/bin:$(PATH)
CORNER ?= tt
TEMP ?=
SEED ?= 1
JOBS ?= $(shell nproc)

corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
at_temp := $(if $(TEMP),--at temp=$(TEMP))

.PHONY: setup tables fft trim step noise loop power startup clocks switch test signoff check

setup:
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install -q -e ".[test]"

tables:
	python3 -m tubahold.tables

fft step noise loop power startup clocks switch:
	signoff sim $(CONFIG) $@ --corner $(corner_$(CORNER)) $(at_temp)

trim:
	signoff sim $(CONFIG) trim --corner $(corner_$(CORNER)) --samples 2 --seed $(SEED) --at temp=$(or $(TEMP),27)

test:
	python3 -m pytest -q

signoff:
	signoff run $(CONFIG) -j $(JOBS)

check: test
	status=0; \
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config -j $(JOBS) || status=1; \
	done; \
	exit $$status
