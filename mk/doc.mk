KLAYOUT ?= klayout
LAYER_PROPERTIES := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp
# a dc bench run folder holding waves.txt, by default the one that make writes at dcin 0.5
DC_RUN ?= $(MODULATOR_RUN)/spec/dc/tt_dcin_0.5

.PHONY: plots

# datasheet plots: whole-circuit run, wake-up and the drawn ota; make sweep draws the model's
plots: layout $(PYTHON_DEPS)
	test -s $(DC_RUN)/waves.txt || (echo "no waves.txt in $(DC_RUN): set DC_RUN to a dc run folder"; exit 1)
	$(PYTHON) benches/plots.py $(DC_RUN) doc/plots
	$(KLAYOUT) -zz -rd gds=build/layout/ota.gds -rd lyp=$(LAYER_PROPERTIES) \
	  -rd out=doc/plots/ota_layout.png -r benches/layout_plot.py
	test -s doc/plots/ota_layout.png
