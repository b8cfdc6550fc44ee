# Plot targets, included by the project's Makefile (run from the project's root).
#   make plots   the datasheet's plots in doc/plots/: S21, S11, NF, K and B1 at the four corners
#                at high gain, S21 and NF at low gain (plots/plots.toml's benches on the netlists
#                that signoff/thurn.toml names, --at lowgain=1 for low gain) and the core's layout
#                picture (plots/layout_png.py); each title names the commit the runs were made on
# Needs gnuplot (Debian package gnuplot-nox) and pngquant (Debian package pngquant).
# Every run and data file is checked before any PNG is drawn; the PNGs are drawn in build/plots/png
# and moved to doc/plots/ together, so a failure leaves doc/plots/ as it was.
PLOT_CONFIG  := plots/plots.toml
PLOT_CORNERS := tt ss_hot ss_cold ff_cold
PLOT_DATA    := build/plots
PLOT_PNG     := build/plots/png
PLOT_DIR     := doc/plots
PLOT_FIGURES := s21 s11 nf stability s21_low nf_low
# Layout picture: the core
PLOT_CELL    := thurn_core
PYTHON_EXE   ?= python3
GNUPLOT      ?= gnuplot
PNGQUANT     ?= pngquant
# The run, for every title: make plots on this commit, and whether the tree differs from it
PLOT_RUN      = make plots on commit $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- cells layout benches plots model signoff || echo ' with uncommitted changes')

.PHONY: plots plots-tools
plots-tools:
	@command -v $(GNUPLOT) > /dev/null || { echo "plots: gnuplot is missing (apt-get install -y gnuplot-nox)"; exit 1; }
	@command -v $(PNGQUANT) > /dev/null || { echo "plots: pngquant is missing (apt-get install -y pngquant)"; exit 1; }

plots: plots-tools layout
	@mkdir -p $(PLOT_DATA) $(PLOT_PNG)
	@rm -f $(PLOT_PNG)/*.png
# Runs, one ngspice at a time; each corner's old data go first
	@for c in $(PLOT_CORNERS); do \
	  rm -f $(PLOT_DATA)/*_$$c.dat $(PLOT_DATA)/corner_$$c.txt; \
	  for b in sp nf; do for g in 0 1; do \
	    echo "plots: $$b at $$c, lowgain $$g"; \
	    log=$(PLOT_DATA)/plot_$${b}_$${g}_$$c.log; \
	    $(SIGNOFF) sim $(PLOT_CONFIG) plot_$$b --corner $$c --samples 0 --at lowgain=$$g > $$log 2>&1 \
	      || { cat $$log; echo "plots: plot_$$b at $$c, lowgain $$g failed (log $$log)"; exit 1; }; \
	    grep "^plot_$$b $$c" $$log || true; \
	  done; done; \
	done
# Data files, each present and not empty
	@for c in $(PLOT_CORNERS); do for f in sp stab nf sp_low stab_low nf_low corner; do \
	  case $$f in corner) p=$(PLOT_DATA)/corner_$$c.txt ;; *) p=$(PLOT_DATA)/$${f}_$$c.dat ;; esac; \
	  [ -s $$p ] || { echo "plots: $$p is missing or empty"; exit 1; }; \
	done; done
# Curves
	@for p in $(PLOT_FIGURES); do \
	  echo "plots: drawing $$p.png"; \
	  $(GNUPLOT) -e "data='$(PLOT_DATA)'; corners='$(PLOT_CORNERS)'; run='$(PLOT_RUN)'; out='$(PLOT_PNG)/$$p.rgb.png'" plots/$$p.gp \
	    || { echo "plots: gnuplot failed on plots/$$p.gp"; exit 1; }; \
	  $(PNGQUANT) --force --strip --output $(PLOT_PNG)/$$p.png 64 $(PLOT_PNG)/$$p.rgb.png \
	    || { echo "plots: pngquant failed on $$p.png"; exit 1; }; \
	done
# The model against the transistors (the model bench) and the two tones (the two_tone bench), tt
	@for b in model two_tone; do \
	  echo "plots: $$b at tt"; \
	  log=$(PLOT_DATA)/plot_$$b.log; \
	  $(SIGNOFF) sim $(PLOT_CONFIG) $$b --corner tt --samples 0 > $$log 2>&1 \
	    || { cat $$log; echo "plots: $$b at tt failed (log $$log)"; exit 1; }; \
	  grep "^$$b tt:" $$log | grep -q '=' || { cat $$log; echo "plots: $$b at tt printed no figures"; exit 1; }; \
	done
	@for f in model/tt/tr_s21.txt model/tt/model_s21.txt two_tone/tt/im3.txt; do \
	  src=build/signoff/plots.sim.$${f%%/*}/spec/$$f; \
	  [ -s $$src ] || { echo "plots: $$src is missing or empty"; exit 1; }; \
	  cp $$src $(PLOT_DATA)/$$(basename $$f); \
	done
	@echo "plots: drawing s21_model.png"
	@$(GNUPLOT) -e "model='$(PLOT_DATA)/model_s21.txt'; trans='$(PLOT_DATA)/tr_s21.txt'; corner='tt (1.2 V, 27 C)'; run='$(PLOT_RUN)'; out='$(PLOT_PNG)/s21_model.rgb.png'" plots/s21_overlay.gp \
	  || { echo "plots: gnuplot failed on plots/s21_overlay.gp"; exit 1; }
	@echo "plots: drawing im3.png"
	@$(GNUPLOT) -e "data='$(PLOT_DATA)/im3.txt'; nfit=2; source='transistors, tt'; run='$(PLOT_RUN)'; out='$(PLOT_PNG)/im3.rgb.png'" plots/im3.gp \
	  || { echo "plots: gnuplot failed on plots/im3.gp"; exit 1; }
	@for p in s21_model im3; do \
	  $(PNGQUANT) --force --strip --output $(PLOT_PNG)/$$p.png 64 $(PLOT_PNG)/$$p.rgb.png \
	    || { echo "plots: pngquant failed on $$p.png"; exit 1; }; \
	done
# Layout
	@echo "plots: drawing layout.png from build/gds/$(PLOT_CELL).gds"
	@$(PYTHON_EXE) plots/layout_png.py build/gds/$(PLOT_CELL).gds $(PLOT_PNG)/layout.rgb.png \
	  || { echo "plots: layout picture failed"; exit 1; }
	@$(PNGQUANT) --force --strip --output $(PLOT_PNG)/layout.png 64 $(PLOT_PNG)/layout.rgb.png \
	  || { echo "plots: pngquant failed on layout.png"; exit 1; }
# All or none into doc/plots
	@for p in $(PLOT_FIGURES) s21_model im3 layout; do \
	  [ -s $(PLOT_PNG)/$$p.png ] || { echo "plots: $(PLOT_PNG)/$$p.png is missing or empty"; exit 1; }; \
	done
	@mkdir -p $(PLOT_DIR)
	@for p in $(PLOT_FIGURES) s21_model im3 layout; do cp $(PLOT_PNG)/$$p.png $(PLOT_DIR)/$$p.png; done
	@printf '%s\n' '# Datasheet plots' '' \
	  'Generated by `make plots` (plots/Makefile.inc); do not edit. Run: $(PLOT_RUN). Sources:' '' \
	  '- s21.png, s11.png: plots/sp_curves.spice at $(PLOT_CORNERS), high gain, drawn by plots/s21.gp and plots/s11.gp' \
	  '- nf.png: plots/nf_curve.spice at the same corners, high gain, drawn by plots/nf.gp' \
	  '- s21_low.png, nf_low.png: the same two decks at lowgain=1, drawn by plots/s21_low.gp and plots/nf_low.gp' \
	  '- stability.png: plots/sp_curves.spice (K and B1), drawn by plots/stability.gp' \
	  '- s21_model.png: the model bench at tt (its S21 sweeps of the model and the transistors), drawn by plots/s21_overlay.gp' \
	  '- im3.png: the two_tone bench at tt (fundamental and IM3 at two levels), drawn by plots/im3.gp' \
	  '- layout.png: build/gds/$(PLOT_CELL).gds, drawn by plots/layout_png.py' > $(PLOT_DIR)/README.md
	@ls -l $(PLOT_FIGURES:%=$(PLOT_DIR)/%.png) $(PLOT_DIR)/s21_model.png $(PLOT_DIR)/im3.png $(PLOT_DIR)/layout.png | awk '{print "plots: " $$NF ", " $$5 " bytes"}'
