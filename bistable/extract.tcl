# C-only extraction of one kit cell
set cell $::env(BISTABLE_CELL)
load $cell
select top cell
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -o $::env(BISTABLE_OUT)
quit -noprompt
