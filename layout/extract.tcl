crashbackups stop
drc off
set cell $::env(CELL)
gds read $::env(GDS)/$cell.gds
load $cell
select top cell
extract do local
extract no resistance
extract all
# parallel fingers of one size become one device with M=, which layout/merged.py turns into m= and mult=
ext2spice lvs
ext2spice cthresh 0
ext2spice merge conservative
ext2spice subcircuit top on
ext2spice -o $cell.magic.spice
quit -noprompt
