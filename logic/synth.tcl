# yosys -c logic/synth.tcl, with LIBERTY, RTL and OUT in the environment
yosys -import

set liberty $::env(LIBERTY)
set out $::env(OUT)

read_liberty -lib $liberty
read_verilog -sv $::env(RTL)
synth -top inucap_logic -flatten

# flip-flops with an enable become a mux ahead of a plain flip-flop of the kit
dfflegalize -cell {$_DFF_P_} 01 -cell {$_DFF_PN0_} 01 -cell {$_DFF_PN1_} 01 -cell {$_DFF_NN0_} 01 -cell {$_DFF_NN1_} 01
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean -purge

tee -o $out/inucap_logic.stat stat -liberty $liberty
check -assert
write_json $out/inucap_logic.json
write_verilog -noattr $out/inucap_logic.v
