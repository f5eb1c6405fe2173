# Mamelo build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/mamelo.toml

.PHONY: all deps rtl layout extract test pytest signoff run crossings slow-ramp mismatch30 mismatch-corners thd-points power-codes datasheet clean

all: rtl

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[test]"

rtl:
	$(MAKE) -f rtl/Makefile

# drawn blocks; PYTHON_EXE must have the klayout module
layout:
	$(PYTHON_EXE) layout/biquad_core.py build/layout/biquad_core.gds

# Magic's extraction of the core, with selft=0 put back on every npn13G2
extract: layout
	signoff extract signoff/biquad_core.toml biquad_core
	$(PYTHON) layout/selft_off.py build/extracted/biquad_core.spice build/extracted/biquad_core_selft0.spice

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff: rtl extract
	signoff run signoff/biquad_core.toml
	signoff run $(CONFIG)

# pytest first, the drawn core's verdict, then the whole circuit's
test: rtl extract pytest
	signoff run signoff/biquad_core.toml
	signoff run $(CONFIG)

# The whole circuit at tt: power-up, calibration and two tones (system), and
# calibration with the response at the code found (cal), side by side. Each
# prints its figures, the code and the cutoff among them; signoff sim exits
# non-zero when a row is missed, so its table is printed and the plot still
# fails when the cal bench wrote no response.
RUN_DIR := build/signoff/run

run: rtl extract
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[plot]"
	-signoff sim $(CONFIG) system --corner tt --out $(RUN_DIR)/system & \
	signoff sim $(CONFIG) cal --corner tt --samples 0 --out $(RUN_DIR)/cal; wait
	$(PYTHON) -m mamelo.plot $(RUN_DIR)/cal/spec/cal/tt/calibrated_response.txt build/response.png

# Runs too long for CI. Their figures, misses included, go into doc/design_notes.md.
OUTSIDE := benches/outside_ci.toml
CROSSINGS := slow_cold,fast_hot_3v0,mos_ff_passives_wcs,mos_ss_passives_bcs

crossings: rtl extract
	signoff sim $(OUTSIDE) ptat_start ptat_loop ac cal --corner $(CROSSINGS) --samples 0 --out build/signoff/crossings

slow-ramp: rtl extract
	signoff sim $(OUTSIDE) cal_slow --corner tt,slow_cold,fast_hot --out build/signoff/slow_ramp

# thirty samples drawn apart from CI's ten
mismatch30: rtl extract
	signoff sim $(CONFIG) cal --corner tt --samples 30 --seed 7 --out build/signoff/mismatch30

# ten samples at each far corner, seeds apart from CI's and mismatch30's
mismatch-corners: rtl extract
	signoff sim $(CONFIG) cal --corner slow_cold,fast_hot --samples 10 --seed 13 --out build/signoff/mismatch_corners

# THD against m at 1 and 5 MHz on the transistors, the points of doc/datasheet_thd.png
thd-points: rtl extract
	signoff sim $(OUTSIDE) thd_sweep --corner tt --out build/signoff/thd_points

# supply power at codes 0 to 31, calibration idle, at typical
power-codes: rtl extract
	signoff sim $(OUTSIDE) power --corner tt --out build/signoff/power_codes

# Datasheet plots from the whole sign-off run (build/signoff/mamelo). THD_POINTS= leaves
# the transistor points out of the THD plot.
THD_POINTS ?= build/signoff/thd_points

datasheet:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -e ".[plot]"
	$(PYTHON) -m mamelo.datasheet --out doc $(if $(THD_POINTS),--thd-points $(THD_POINTS))

clean:
	rm -rf build
