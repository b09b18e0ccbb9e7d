BUILD := build
XSCHEM_FLAGS := -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
RTL := rtl/surtick_pkg.sv rtl/surtick_code.sv rtl/surtick_ctrl.sv
MODEL := rtl/surtick_model.sv
DRAWN := rc_core bias_mirror comparator
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlist rtl layout pictures curves jitter head-model crossings cal-crossings sweep-crossings linearity mismatch loop-tracking test signoff clean

all: netlist rtl layout

netlist: $(BUILD)/xschem/surtick_analog.spice

# xschem needs ~/.xschem, and can exit 0 without writing the netlist
$(BUILD)/xschem/surtick_analog.spice: xschem/surtick_analog.sch $(wildcard xschem/*.sym) xschem/xschemrc
	mkdir -p $(HOME)/.xschem $(@D)
	rm -f $@
	cd xschem && xschem --rcfile xschemrc $(XSCHEM_FLAGS) -o ../$(@D) surtick_analog.sch
	grep -q '^\.subckt surtick_analog ' $@

# each script draws its cell in the current folder and writes CELL.gds there
layout: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	mkdir -p $(@D)
	rm -f $@
	cd $(@D) && $(MAGIC) $(CURDIR)/$< > $*.log 2>&1 || (tail -20 $*.log; exit 1)
	test -s $@

# one small picture of each drawn block for the documents
pictures: $(DRAWN:%=doc/layout_%.png)

doc/layout_%.png: $(BUILD)/layout/%.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# the datasheet's curves from the model sweeps and a start-up run at each corner (needs matplotlib);
# signoff sim exits non-zero on a missed row, so curves.py checks that every record is there
curves: all
	for corner in tt ss_cold ff_hot; do \
		signoff sim signoff/surtick.toml sweep startup --corner $$corner --out $(BUILD)/curves/$$corner; \
	done
	python3 doc/curves.py $(BUILD)/curves doc

# the jitter estimate from .noise at tt, 27 C, 1.8 V, on Sparse 1.3 because KLU refuses .noise
jitter: all
	mkdir -p $(BUILD)/jitter
	cp $(PDK_ROOT)/sky130A/libs.tech/combined/spinit $(BUILD)/jitter/.spiceinit
	for deck in jitter jitter_resistor; do \
	  { printf '* %s at tt, 1.8 V, 27 C\n.lib %s tt\n.temp 27\n.param vdd=1.8\n' $$deck $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice; \
	    tail -n +2 benches/$$deck.sp | sed 's|\$$ROOT|$(CURDIR)|g'; } > $(BUILD)/jitter/$$deck.sp; \
	  (cd $(BUILD)/jitter && ngspice -b $$deck.sp > $$deck.log 2>&1) || { tail -20 $(BUILD)/jitter/$$deck.log; exit 1; }; \
	  grep -q 'Using SPARSE' $(BUILD)/jitter/$$deck.log || { echo "$$deck: not run on Sparse 1.3"; exit 1; }; \
	  grep -E '^[a-z_]+ = ' $(BUILD)/jitter/$$deck.log | tee $(BUILD)/jitter/$$deck.txt; \
	  ! grep -qE ' = *$$' $(BUILD)/jitter/$$deck.txt || { echo "$$deck: missing results"; exit 1; }; \
	done

# design runs outside sign-off, each logged under build/
head-model: all
	python3 -m surtick.headmodel tt ss_cold | tee $(BUILD)/headmodel.txt

CROSS := signoff sim benches/crossings.toml mirror comparator coarse regulator osc_crossing startup --samples 0

crossings: all
	-$(CROSS) --corner ff_hot --at temp=85 --at vdd=1.62 --out $(BUILD)/crossings/ff_hot_1v62
	-$(CROSS) --corner ss_low_rc --at temp=-20,85 --out $(BUILD)/crossings/ss_low_rc
	-$(CROSS) --corner ff_high_rc --at temp=-20,85 --out $(BUILD)/crossings/ff_high_rc
	-$(CROSS) --corner ss_cold --at temp=85 --at vdd=1.62 --out $(BUILD)/crossings/ss_cold_85c
	-$(CROSS) --corner ff_hot --at temp=-20 --at vdd=1.98 --out $(BUILD)/crossings/ff_hot_m20c

cal-crossings: all
	-signoff sim benches/crossings.toml cal --corner ss_low_rc --out $(BUILD)/crossings/cal_ss_low_rc
	-signoff sim benches/crossings.toml cal --corner ff_high_rc --out $(BUILD)/crossings/cal_ff_high_rc

sweep-crossings: all
	-signoff sim benches/crossings.toml sweep --corner ss_low_rc --out $(BUILD)/crossings/sweep_ss_low_rc
	-signoff sim benches/crossings.toml sweep --corner ff_high_rc --out $(BUILD)/crossings/sweep_ff_high_rc

linearity: all
	signoff sim benches/crossings.toml linearity --corner tt,ss_cold,ff_hot --out $(BUILD)/linearity

# the whole loop at tt with track = 1 through the first tracking recalibration, too long for CI;
# the deck is the loop bench's with the track pins at 1 and a fixed 24 us run
loop-tracking: all
	mkdir -p $(BUILD)/loop_tracking
	sed -e 's/ track_code=0$$/ track_code=1/' -e '/^stop when v(done)/,/^end$$/c tran 0.5n 24u' \
		benches/loop.sp > $(BUILD)/loop_tracking/loop_tracking.sp
	grep -q ' track_code=1$$' $(BUILD)/loop_tracking/loop_tracking.sp
	signoff sim benches/crossings.toml loop_tracking --corner tt --out $(BUILD)/loop_tracking/run

mismatch: all
	signoff sim signoff/surtick.toml cal --corner tt --samples 8 -j 4 --out $(BUILD)/mismatch

rtl: $(BUILD)/rtl/surtick_ctrl.vvp $(BUILD)/rtl/code_eval.vvp $(BUILD)/rtl/model_tb.vvp

$(BUILD)/rtl/surtick_ctrl.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s surtick_ctrl -o $@ $(RTL)

$(BUILD)/rtl/model_tb.vvp: $(RTL) $(MODEL) benches/model_tb.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s model_tb -o $@ $(RTL) $(MODEL) benches/model_tb.sv

$(BUILD)/rtl/code_eval.vvp: $(RTL) benches/code_eval.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s code_eval -o $@ rtl/surtick_pkg.sv rtl/surtick_code.sv benches/code_eval.sv

test:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/surtick.toml

clean:
	rm -rf $(BUILD)
