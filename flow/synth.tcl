# SAR logic to the kit's standard cells
yosys -import
set liberty $::env(LIBERTY)

read_liberty -lib $liberty
read_verilog -sv rtl/sar_logic.sv
hierarchy -check -top sar_logic
synth -top sar_logic -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
tee -o build/sar_logic.stat stat -liberty $liberty
write_verilog -noattr build/sar_logic.v
write_json build/sar_logic.json
