# ---------------------------------------------------------------------------
# Makefile.inc  inductor fit and its plot
# ---------------------------------------------------------------------------
PYTHON ?= python3

.PHONY: fit-inductor plot-inductor

fit-inductor:
	$(PYTHON) inductor/fit.py inductor/ind2xm1.csv models/load_inductor.spice

plot-inductor:
	$(PYTHON) inductor/plot_fit.py inductor/ind2xm1.csv doc/plots/inductor_fit.png
