BUILD := build
XSCHEM_FLAGS := -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1'
RTL := rtl/surtick_pkg.sv rtl/surtick_code.sv rtl/surtick_ctrl.sv

.PHONY: all netlist rtl test signoff clean

all: netlist rtl

netlist: $(BUILD)/xschem/surtick_analog.spice

# xschem needs ~/.xschem, and can exit 0 without writing the netlist
$(BUILD)/xschem/surtick_analog.spice: xschem/surtick_analog.sch $(wildcard xschem/*.sym) xschem/xschemrc
	mkdir -p $(HOME)/.xschem $(@D)
	rm -f $@
	cd xschem && xschem --rcfile xschemrc $(XSCHEM_FLAGS) -o ../$(@D) surtick_analog.sch
	grep -q '^\.subckt surtick_analog ' $@

rtl: $(BUILD)/rtl/surtick_ctrl.vvp $(BUILD)/rtl/code_eval.vvp

$(BUILD)/rtl/surtick_ctrl.vvp: $(RTL)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s surtick_ctrl -o $@ $(RTL)

$(BUILD)/rtl/code_eval.vvp: $(RTL) benches/code_eval.sv
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s code_eval -o $@ rtl/surtick_pkg.sv rtl/surtick_code.sv benches/code_eval.sv

test:
	python3 -m pytest -q tests

signoff: all
	signoff run signoff/surtick.toml

clean:
	rm -rf $(BUILD)
