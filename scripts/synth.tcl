# Logic synthesis to sky130_fd_sc_hd
# Run as: TOP=piaz_tot LIBERTY=... OUT=build/logic yosys -c scripts/synth.tcl

yosys -import

set top     $::env(TOP)
set liberty $::env(LIBERTY)
set out     $::env(OUT)

# Read the kit cells as black boxes, then the design
read_liberty -lib $liberty
read_verilog -sv rtl/$top.sv
hierarchy -check -top $top

# Map to the kit
# The low-power isolation cells are left out because they need a switched supply.
set avoid {-dont_use *lpflow* -dont_use *probe*}
synth -top $top -flatten

# Refuse inferred latches: every clock gate is the kit's integrated clock gate
select -assert-none {t:$_DLATCH*}
dfflibmap -liberty $liberty {*}$avoid
opt
abc -liberty $liberty {*}$avoid
opt_clean -purge

# Tie constants and separate ports that share a net
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert

# Report and write
tee -o $out/$top.stat.txt stat -liberty $liberty
write_verilog -noattr $out/$top.v
select -module $top
write_json -selected $out/$top.json
