PYTHON := .venv/bin/python
CONFIG := signoff/pll.toml

.PHONY: setup test unit signoff lock noise startup tuning clean

setup: .venv/ready

.venv/ready: requirements.txt
	/usr/bin/python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

unit: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run $(CONFIG)

test: unit signoff

# the loop bench at the typical corner, and the settling of its fallback pair against the model
lock: setup
	signoff sim $(CONFIG) loop --corner tt --out build/signoff/lock
	$(PYTHON) -m benches.plot_lock build/signoff/lock/spec/loop/tt/phase_error.csv doc/lock_tt.png

# every band over the control window at the three corners, and its plot
tuning: setup
	signoff sim $(CONFIG) vco --corner tt,ss,ff -j 1
	$(PYTHON) -m benches.plot_tuning build/signoff/pll.sim.vco/spec/vco doc/tuning.png

# phase noise by source from the model bench at the slow corner, which has the most jitter
NOISE_RUN := build/signoff/noise/spec/model/ss
noise: setup
	signoff sim $(CONFIG) model --corner ss --out build/signoff/noise
	$(PYTHON) -m benches.plot_noise $(NOISE_RUN)/parameters.json $$(sed -n 's/^band = //p' $(NOISE_RUN)/command.log) \
	    $$(sed -n 's/^lock_vctrl_v = //p' $(NOISE_RUN)/command.log) doc/noise_ss.png

# preset settling of bias and filter at the slow corner
startup:
	signoff sim $(CONFIG) startup --corner ss

clean:
	rm -rf build .venv
