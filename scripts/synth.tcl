yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $lib
read_slang -D SYNTHESIS -I rtl rtl/sar_logic.sv
synth -top sar_logic -flatten
dfflibmap -liberty $lib
abc -liberty $lib -dont_use *lpflow*
opt_clean -purge
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
opt_clean -purge
tee -o build/rtl/sar_logic.stat stat -liberty $lib
write_verilog -noattr -noexpr build/rtl/sar_logic.v
