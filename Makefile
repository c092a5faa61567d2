# quorum-taps
VENV := .venv
PYTHON := $(VENV)/bin/python
SIGNOFF := signoff
CONFIG := signoff/quorum_taps.toml

.PHONY: lock test pytest signoff crossings jitter-plot clean

# main job: the loop on transistors at the typical corner, both bands, and the lock-transient plot
lock: $(VENV)/.done
	PATH=$(abspath $(VENV))/bin:$$PATH $(SIGNOFF) sim $(CONFIG) lock_t --corner tt
	PATH=$(abspath $(VENV))/bin:$$PATH $(SIGNOFF) sim $(CONFIG) loop --corner tt
	$(PYTHON) -B -m quorum_taps.plots lock \
		--run "T band, 480 MHz" build/signoff/quorum_taps.sim.lock_t/spec/lock_t/tt/lock_t.txt \
		--run "2T band, 800 MHz" build/signoff/quorum_taps.sim.loop/spec/loop/tt/loop.txt \
		doc/lock_transient.png

# tests: measurement code, then the whole sign-off run
test: pytest signoff

pytest: $(VENV)/.done
	$(PYTHON) -B -m pytest -q -p no:cacheprovider tests

signoff: $(VENV)/.done
	PATH=$(abspath $(VENV))/bin:$$PATH $(SIGNOFF) run $(CONFIG)

# block benches once at the crossings of the supply, temperature and passive ranges, outside CI
CROSSING_BENCHES := clkin dcell biasgen pmux d2s bdiv presc pfd cp iref pump_slew swing
crossings: $(VENV)/.done
	PATH=$(abspath $(VENV))/bin:$$PATH $(SIGNOFF) sim benches/crossings/crossings.toml $(CROSSING_BENCHES) \
		--corner slow_cold,fast_hot_low,fast_rc_high,slow_rc_low --out build/crossings

# random jitter estimate by source, model bench at the typical corner
# signoff sim exits 1 while rows fail, so its status is not taken.
jitter-plot: $(VENV)/.done
	-PATH=$(abspath $(VENV))/bin:$$PATH $(SIGNOFF) sim $(CONFIG) model --corner tt -j 1 --out build/model_plot
	$(PYTHON) -B -m quorum_taps.agree plot build/model_plot/spec/model/tt/jitter_by_source.json doc/jitter_by_source.png

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

clean:
	rm -rf build $(VENV)
