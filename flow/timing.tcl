#------------------------------------------------------------------------------
# timing.tcl         routed block timed at one library corner
#------------------------------------------------------------------------------
set results $::env(AAF_RESULTS)
set corner  $::env(AAF_CORNER)

read_liberty $::env(AAF_LIBRARY)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef

# constraints as applied, for the derate
write_sdc $::env(AAF_WORK)/applied_$corner.sdc

# worst slack over every timed endpoint
foreach check {max min} {
  set paths [find_timing_paths -path_delay $check -group_path_count 100000 \
               -endpoint_path_count 1 -unique_paths_to_endpoint]
  set worst ""
  foreach path $paths {
    set slack [get_property $path slack]
    if {$worst eq "" || $slack < $worst} {
      set worst $slack
    }
  }
  puts "paths_$check = [llength $paths]"
  if {$worst ne ""} {
    puts "slack_$check = $worst"
  }
}

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
