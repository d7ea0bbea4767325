# Plots in the documents, drawn from this checkout's own runs

# Debian's matplotlib belongs to the system interpreter, which may not be the python3 on PATH.
PLOT_PYTHON ?= /usr/bin/python3

# the typical-corner lane run of the last signoff run
LANE_TT_RUN ?= build/signoff/gorva/spec/lane/tt

TESTS += test-plots

.PHONY: plots eye-plot test-plots

plots: eye-plot channel-plot

eye-plot:
	PLOT_PYTHON=$(PLOT_PYTHON) bash tools/lane/plot_eye.sh $(LANE_TT_RUN) doc/img/eye_tt.png

test-plots:
	bash tests/lane/test_plot_eye.sh tests/cases
