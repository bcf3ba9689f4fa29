yosys -import

set liberty $::env(LIBERTY)
set output $::env(OUTPUT)

# lpflow cells belong to other power domains, and the dlygate hvt PMOS sits in a
# model bin that fails BSIM4's parameter check at ss
set avoid {-dont_use *lpflow* -dont_use *probe* -dont_use *dlygate*}

read_slang rtl/adc_logic.sv
synth -top adc_logic -flatten
read_liberty -lib $liberty

dfflibmap -liberty $liberty {*}$avoid
abc -liberty $liberty {*}$avoid

# constants come from tie cells, and no port is wired straight to another
setundef -zero
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

check -assert
tee -o $output.stat stat -liberty $liberty

select -module adc_logic
write_verilog -noattr -selected $output.v
write_json -selected $output.json
