read_db $::env(RESULTS)/6_final.odb
set nets [check_antennas -report_file $::env(OUT).details]
set out [open $::env(OUT) w]
puts $out "antenna_violations $nets"
close $out
