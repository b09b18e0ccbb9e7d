yosys -import

set liberty $::env(GATES_LIBERTY)
set top $::env(GATES_TOP)
set dont_use {-dont_use *probe* -dont_use *lpflow*}

read_liberty -lib $liberty
read_slang -D SYNTHESIS --top $top {*}$::env(GATES_SOURCES)
hierarchy -check -top $top
synth -flatten -top $top
yosys rename -wire
opt -purge

# adders onto the library's full and half adders, as the flow does
extract_fa
techmap -map $::env(FLOW_HOME)/platforms/sky130hd/cells_adders_hd.v
techmap
opt -fast -purge

dfflibmap -liberty $liberty {*}$dont_use
opt
setundef -zero
abc -liberty $liberty {*}$dont_use -D 6670
splitnets
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_4 A X
check -assert -mapped
stat -liberty $liberty
write_verilog -noattr -nohex -nodec $::env(GATES_NETLIST)
