CELLS := divider divider_io filters preamp comparator output por refcheck bias
NETLISTS := $(CELLS:%=build/netlist/%.spice) build/netlist/reuvmon.spice
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

# The machine may point PDK at another kit, so the project sets its own (make PDK=... still overrides it).
export PDK := ihp-sg13g2
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'

.PHONY: all netlists gds lef picture sim test signoff unit latchup pyklayout kit clean rf-sweep crossings datasheet

all: gds netlists sim

kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set: point it at the folder that holds $(PDK)"; exit 1; }
	@test -d "$(PDK_ROOT)/$(PDK)/libs.tech/ngspice" || { echo "no $(PDK) kit under PDK_ROOT=$(PDK_ROOT)"; exit 1; }

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
# xschem takes the port order from the symbol
build/netlist/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc | kit
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@ has no .subckt $*"; rm -f $@; exit 1; }

# The macro's schematic is the top level without the tap line estimate, which its extraction replaces.
build/netlist/reuvmon.spice: spice/reuvmon.spice
	@mkdir -p $(@D)
	grep -v '^xtapline' $< > $@

# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz

LEAVES := preamp filters divider comparator output por refcheck bias

gds: $(CELLS:%=build/gds/%.gds) build/gds/reuvmon.gds build/lef/reuvmon.lef

# Magic writes rppd and rhigh without EXTBlock and rhigh without nSD, so fix_rhigh.py adds them to the raw GDS
build/gds/%.gds: layout/%.tcl layout/draw.tcl layout/fix_rhigh.py | kit
	@mkdir -p $(@D)
	rm -f $@ $@.raw
	GDS_OUT=$@.raw $(MAGIC) $< </dev/null >$(@D)/$*.magic.log 2>&1 || { tail -20 $(@D)/$*.magic.log; exit 1; }
	@test -s $@.raw || { echo "Magic wrote no $@.raw, see $(@D)/$*.magic.log"; exit 1; }
	$(KLAYOUT) -rd source=$@.raw -rd target=$@ -r layout/fix_rhigh.py
	@test -s $@ || { echo "layout/fix_rhigh.py wrote no $@"; exit 1; }
	rm -f $@.raw

# The macro reads the leaves' GDS as they are built, so Magic writes them back unchanged.
build/gds/reuvmon.gds: layout/macro.tcl layout/draw.tcl $(LEAVES:%=build/gds/%.gds) $(LEAVES:%=build/netlist/%.spice) | kit
	@mkdir -p $(@D)
	rm -f $@
	GDS_OUT=$@ $(MAGIC) $< </dev/null >$(@D)/reuvmon.magic.log 2>&1 || { tail -20 $(@D)/reuvmon.magic.log; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@, see $(@D)/reuvmon.magic.log"; exit 1; }

# LEF ABSTRACT
# signoff/macro.toml checks the committed lef/reuvmon.lef against the GDS and against this fresh copy;
# make lef renews the committed one.
build/lef/reuvmon.lef: build/gds/reuvmon.gds layout/lef.py
	@mkdir -p $(@D)
	$(KLAYOUT) -rd gds=$< -rd lef=$@ -r layout/lef.py
	@test -s $@ || { echo "layout/lef.py wrote no $@"; exit 1; }

lef: build/lef/reuvmon.lef
	cp $< lef/reuvmon.lef

picture: doc/preamp_layout.png doc/divider_layout.png doc/filters_layout.png doc/divider_io_layout.png doc/reuvmon_layout.png

# width and height in pixels, near each cell's aspect ratio
PICTURE_SIZE_preamp := 1800 640
PICTURE_SIZE_divider := 1200 820
PICTURE_SIZE_filters := 1200 750
PICTURE_SIZE_divider_io := 1200 720
PICTURE_SIZE_reuvmon := 1200 1000

doc/%_layout.png: build/gds/%.gds layout/plot.py
	$(KLAYOUT) -rd gds=$< -rd png=$@ -rd width=$(word 1,$(PICTURE_SIZE_$*)) -rd height=$(word 2,$(PICTURE_SIZE_$*)) -r layout/plot.py

sim: netlists
	signoff sim signoff/reuvmon.toml function --corner tt
	signoff sim signoff/reuvmon.toml rf --corner tt
	signoff sim signoff/reuvmon.toml rf_plain --corner tt

# RF SWEEP
# Outside CI: a 1 GHz run takes about 8 minutes, and the 1 V stretch row of the rf bench adds a 1 V run at
# each frequency of the band sweep. Both sweeps write under one run folder.
RF_SWEEP := build/rf_sweep
RF_BAND := signoff sim signoff/reuvmon.toml rf --corner tt,ff_hot --at frf=30e6,100e6,300e6,1e9 -j 2 --out $(RF_SWEEP)/band
RF_LEVEL := signoff sim signoff/reuvmon.toml rf --corner tt,ff_hot --at vpk=0.5,0.75,1.0 -j 2 --out $(RF_SWEEP)/level

# the commit is read before the runs start
rf-sweep: COMMIT := $(shell git describe --always --dirty)
rf-sweep: netlists gds
	rm -rf $(RF_SWEEP)
	-$(RF_BAND)
	-$(RF_LEVEL)
	python3 -m model.sweep $(RF_SWEEP) $(COMMIT) "$(RF_BAND); $(RF_LEVEL)" > doc/rf_sweep.md

# CROSSINGS
# Outside CI: every bench once at the four crossing corners of runs/crossings.toml, one nominal sample each.
CROSSINGS := build/crossings
CROSS_CORNERS := ss_cold_bcs,ss_cold_3v6,ff_hot_3v0,ff_hot_3v0_wcs
CROSS_BENCHES := trip rf tap step powerup loop startup idd function refcheck burst reflevel powerdown supplydip
CROSS_SIM = signoff sim runs/crossings.toml $(b) --corner $(CROSS_CORNERS) -j 4 $(if $(filter trip reflevel,$(b)),--samples 0) --out $(CROSSINGS)/$(b)

crossings: COMMIT := $(shell git describe --always --dirty)
crossings: netlists gds
	rm -rf $(CROSSINGS)
	@mkdir -p $(CROSSINGS)
	$(foreach b,$(CROSS_BENCHES),$(CROSS_SIM) > $(CROSSINGS)/$(b).log 2>&1 || true;)
	python3 -m model.crossings $(CROSSINGS) $(COMMIT) "$(foreach b,$(CROSS_BENCHES),$(CROSS_SIM);)" > doc/crossings.md.new
	mv doc/crossings.md.new doc/crossings.md

# DATASHEET
# Outside CI: the slow supply ramp, the trip against temperature, the step and power-up waveforms and the
# model's curves at tt and ff_hot, the trim transfer of reuvmon_io at tt and ff_hot, then the plots (model.plots needs matplotlib).
DATASHEET := build/datasheet

datasheet: netlists gds
	rm -rf $(DATASHEET)
	signoff sim runs/datasheet.toml slowramp --corner tt,ss_cold,ff_hot -j 2 --out $(DATASHEET)/slowramp
	signoff sim signoff/reuvmon.toml trip --corner tt,ss_cold,ff_hot --at temp=-40,27,125 --samples 0 -j 2 --out $(DATASHEET)/trip
	signoff sim signoff/reuvmon.toml step --corner tt -j 1 --out $(DATASHEET)/step
	signoff sim signoff/reuvmon.toml powerup --corner tt -j 1 --out $(DATASHEET)/powerup
	signoff sim signoff/reuvmon.toml model --corner tt,ff_hot -j 2 --out $(DATASHEET)/model
	signoff sim signoff/reuvmon_io.toml trimstep_io --corner tt,ff_hot -j 2 --out $(DATASHEET)/trimstep
	@python3 -c "import matplotlib" 2>/dev/null || python3 -m pip install -q matplotlib
	python3 -m model.plots --trip $(DATASHEET)/trip \
		--model $(DATASHEET)/model/spec/model/tt/command.log $(DATASHEET)/model/spec/model/ff_hot/command.log \
		--step $(DATASHEET)/step/spec/step/tt --powerup $(DATASHEET)/powerup/spec/powerup/tt \
		--trim $(DATASHEET)/trimstep

# KLayout's Python module, for layout/latchup.py and its tests
pyklayout:
	@python3 -c "import klayout.db" 2>/dev/null || python3 -m pip install -q klayout

unit: pyklayout
	@python3 -m pytest --version >/dev/null 2>&1 || python3 -m pip install -q pytest
	python3 -m pytest -q tests

# LU.b part by part on every built layout: the kit's deck, which signoff runs, flags only an N+ diffusion that
# no substrate tie reaches at all
latchup: $(CELLS:%=build/gds/%.gds) build/gds/reuvmon.gds | pyklayout
	python3 layout/latchup.py $^

# The two models configurations run side by side, each on about half of the cores, and the drawn cells' own
# configurations and the macro run beside them on two more. reuvmon prints as it runs, the other two
# streams' logs and their verdict lines when all are done.
MODELS_CONFIGS := signoff/reuvmon.toml signoff/reuvmon_io.toml
DRAWN_CONFIGS := $(filter-out $(MODELS_CONFIGS),$(CONFIGS))
HALF_CORES := $(shell echo $$(( ($$(nproc) + 1) / 2 )))
# reuvmon_io has the most CPU time, in the 90 trim searches, so it takes the cores that the drawn stream and
# reuvmon leave when they end, and two jobs more than its half while all three run.
IO_JOBS := $(shell echo $$(( ($$(nproc) + 1) / 2 + 2 )))

signoff: netlists gds
	@mkdir -p build
	@( status=0; for config in $(DRAWN_CONFIGS); do signoff run $$config -j 2 || status=1; done; exit $$status ) \
		>build/signoff-drawn.log 2>&1 & drawn=$$!; \
	signoff run signoff/reuvmon_io.toml -j $(IO_JOBS) >build/signoff-reuvmon_io.log 2>&1 & io=$$!; \
	( signoff run signoff/reuvmon.toml -j $(HALF_CORES); echo $$? >build/signoff-reuvmon.status ) 2>&1 \
		| tee build/signoff-reuvmon.log; \
	status=0; [ "$$(cat build/signoff-reuvmon.status)" = 0 ] || status=1; \
	wait $$io || status=1; wait $$drawn || status=1; \
	cat build/signoff-reuvmon_io.log build/signoff-drawn.log; \
	echo "Verdicts:"; grep -h "^SIGNOFF " build/signoff-reuvmon.log build/signoff-reuvmon_io.log build/signoff-drawn.log; \
	exit $$status

test: netlists gds latchup unit signoff

clean:
	rm -rf build spec
