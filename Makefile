CONFIG := signoff/tubahold.toml
export PATH := $(CURDIR)/.venv/bin:$(PATH)
CORNER ?= tt
TEMP ?=
SEED ?= 1
JOBS ?= $(shell nproc)
RUNS ?= build/signoff
RUN_COMMIT ?=

corner_tt := tt
corner_ss := ss_cold
corner_ff := ff_hot
at_temp := $(if $(TEMP),--at temp=$(TEMP))

.PHONY: setup tables ripple size-check fft trim step noise loop residue power powerup startup clocks switch ota model test gds layout picture crossings signoff check datasheet

# Every target that runs Python needs the environment, so a fresh clone needs no
# separate set-up step.
ENV := .venv/installed

setup: $(ENV)

$(ENV): pyproject.toml
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install -q -e ".[test]"
	touch $@

tables: $(ENV)
	python3 -m tubahold.tables

size-check: tables
	python3 -m tubahold.size --gbw 150e6 --cl 2e-12 --check

# signoff sim prints a bench's figures. A post-processing step's spur tables stay
# in post.log in the run's own folder, build/sim/BENCH/spec/BENCH/CORNER.
fft ripple step noise loop residue power powerup startup clocks switch ota: gds
	rm -rf build/sim/$@
	signoff sim $(CONFIG) $@ --corner $(corner_$(CORNER)) --samples 0 $(at_temp) --out build/sim/$@
	@for log in build/sim/$@/spec/$@/*/post.log; do ! [ -f $$log ] || sed -n '/^spurs /,$$p' $$log; done

trim: gds
	signoff sim $(CONFIG) trim --corner $(corner_$(CORNER)) --samples 2 --seed $(SEED) --at temp=$(or $(TEMP),27)

# The model bench at every locked corner, each into a folder of its own, so the
# last sign-off run in build/signoff stays whole for make datasheet.
model: gds
	status=0; \
	for corner in tt ss_cold ss_hot ff_hot; do \
		signoff sim $(CONFIG) model --corner $$corner --samples 0 --out build/model/$$corner || status=1; \
	done; \
	exit $$status

test: $(ENV)
	python3 -m pytest -q

gds: $(ENV)
	python3 -m layout.core --out build/gds/core.gds

layout: gds
	signoff run signoff/core.toml -j $(JOBS)

picture: gds
	python3 -m layout.plot build/gds/core.gds doc/core_layout.png

crossings: gds
	signoff run signoff/outside/crossings.toml -j $(JOBS)

signoff: gds
	signoff run $(CONFIG) -j $(JOBS)

# The datasheet takes build/gds/core.gds as the runs left it and does not draw it
# again, because a GDS drawn again carries a new write time and no longer matches.
datasheet: $(ENV)
	python3 -m tubahold.datasheet --runs $(RUNS) $(if $(RUN_COMMIT),--commit $(RUN_COMMIT))

# The crossings and then the core run one after the other on one core, beside the
# main configuration on the others, so no more runs share the machine than it has
# cores. Together they hold a few long runs and end before the main configuration.
MAIN_JOBS := $(shell n=$$(( $(JOBS) - 1 )); [ $$n -ge 1 ] && echo $$n || echo 1)

check: test size-check gds
	mkdir -p build/logs
	rm -f build/logs/crossings.status build/logs/core.status
	status=0; \
	( signoff run signoff/crossings.toml -j 1 > build/logs/crossings.log 2>&1; echo $$? > build/logs/crossings.status; \
	  signoff run signoff/core.toml -j 1 > build/logs/core.log 2>&1; echo $$? > build/logs/core.status ) & side=$$!; \
	signoff run $(CONFIG) -j $(MAIN_JOBS) || status=1; \
	wait $$side; \
	for lane in crossings core; do \
		[ "$$(cat build/logs/$$lane.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	cat build/logs/crossings.log build/logs/core.log; \
	exit $$status
