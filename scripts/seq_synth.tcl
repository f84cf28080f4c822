yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $liberty
read_verilog -sv -DSYNTHESIS rtl/menbias_seq.sv
hierarchy -check -top menbias_seq

synth -top menbias_seq -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
opt_merge
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# the netlist writer wants every cell from the kit
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
check -assert
stat -liberty $liberty

write_json build/menbias_seq.json
