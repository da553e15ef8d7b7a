lassign [lrange $argv end-2 end] gds cell out
gds readonly true
gds read $gds
load $cell
flatten ${cell}_flat
load ${cell}_flat
cellname rename ${cell}_flat $cell
extract path [file dirname $out]
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice -p [file dirname $out] -o $out
quit -noprompt
