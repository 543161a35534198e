yosys -import

set liberty $::env(SEQUENCER_LIBERTY)
set output $::env(SEQUENCER_VERILOG)

# READ
read_slang $::env(SEQUENCER_RTL) --top sequencer
hierarchy -check -top sequencer

# SYNTHESIS
synth -top sequencer -flatten
dfflibmap -liberty $liberty -dont_use *sdf* -dont_use *dll*
# dfflibmap gives each falling-edge flop its own clock inverter
opt_merge
abc -liberty $liberty -dont_use *sdf* -dont_use *dll* -dont_use *lgcp* -dont_use *sighold* -dont_use *antenna* -dont_use *fill* -dont_use *decap* -dont_use *slgcp*
opt_clean -purge

# TIES
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
splitnets -ports
opt_clean -purge

# WRITE
stat -liberty $liberty
write_verilog -noattr -noexpr -nohex -nodec $output
