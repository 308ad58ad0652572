crashbackups stop
drc off
gds read ../gds/shrivo_pass.gds
load shrivo_pass
select top cell
extract do local
extract no resistance
extract all
# parallel fingers of one size become one device with M=, which the recipe turns into m= and mult=
ext2spice lvs
ext2spice cthresh 0
ext2spice merge conservative
ext2spice subcircuit top on
ext2spice -o shrivo_pass.magic.spice
quit -noprompt
