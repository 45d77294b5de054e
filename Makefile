# sailclock

SIGNOFF ?= signoff
CONFIG  := signoff/sailclock.toml
PYTHON  ?= python3
LAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
C ?= tt
V ?= 1.80
T ?= 27

# Corner name from process, supply and temperature
CORNER = $(C)_$(subst -,m,$(T))C_$(subst .,v,$(V))

include benches/macro/cosim.mk

.PHONY: all gds typ corner wake reference check test signoff sweep crossings energy cal layout clean

all: build/cosim/cal.vvp gds

# Drawn core, written to build/gds
gds:
	$(LAYOUT_PYTHON) layout/core.py

# Whole macro at typical
typ: all
	$(SIGNOFF) sim $(CONFIG) macro --corner tt_27C_1v80 | tee build/typ.log
	@grep -E "^macro tt_27C_1v80:" build/typ.log | tr ', ' '\n\n' | grep -E "^(saving_pct|slew_ps|slew_rise_ps|slew_fall_ps|tank_v|tank_error_pct|trim_code)="

# One corner, with the comparator's short mismatch run
corner: all
	$(SIGNOFF) sim $(CONFIG) macro --corner $(CORNER)
	$(SIGNOFF) sim $(CONFIG) comparator --corner $(CORNER) --samples 5

# Power-down and wake-up, release swept over a period of clk_in
wake: gds
	$(SIGNOFF) sim $(CONFIG) pulsegen_pd --corner tt_27C_1v80 --at release_phase=0.1e-9,0.5e-9,0.9e-9,1.2e-9,1.5e-9,1.9e-9

# Reference of least energy at the macro's slew at typical
reference:
	$(PYTHON) benches/reference/size.py

# Feasibility sweep of the last stage and gate
sweep:
	$(PYTHON) benches/sweep/feasibility.py --out build/sweep

# Block benches at the range crossings, outside CI (doc/crossings.rst)
CROSSINGS := ss_m40C_1v98,ff_100C_1v62,ss_m40C_1v62_low,ff_100C_1v98_high
crossings: gds
	for bench in comparator comparator_offset divider precharge; do \
	  $(SIGNOFF) sim signoff/crossings.toml $$bench --corner $(CROSSINGS) -j 3 --out build/crossings/$$bench || exit 1; done
	$(SIGNOFF) sim signoff/crossings.toml pulsegen --corner $(CROSSINGS) --at code=0,7,8,15 -j 3 --out build/crossings/pulsegen
	$(SIGNOFF) sim signoff/crossings.toml pulsegen_pd --corner $(CROSSINGS) --at release_phase=1.2e-9 -j 3 --out build/crossings/pulsegen_pd

# Pulse generator energy a cycle by sub-block, at typical
energy: gds
	$(PYTHON) benches/sweep/pulsegen_energy.py --corner tt_27C_1v80 --code 8

test:
	$(PYTHON) -m pytest -v tests

signoff: all
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run $(CONFIG)

check: test signoff

cal:
	@echo "make cal: the behavioural model (model/sailclock_model.sv) and its calibration run are not built yet" >&2
	@exit 1

# Core layout, its sign-off and its picture
layout: gds
	$(SIGNOFF) run signoff/core.toml
	$(LAYOUT_PYTHON) layout/picture.py

clean:
	rm -rf build
