# Flat extraction of the int1 assembly from its GDS, for netgen's LVS against the schematic.
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc flow/extract.tcl

set out [file normalize build/layout/lvs]
file mkdir $out
cd $out

drc off
gds read ../int1.gds
load int1
flatten int1_flat
load int1_flat
select top cell

extract do local
extract no resistance
extract do aliases
extract all
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o int1.layout.spice
quit -noprompt
