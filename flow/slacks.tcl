define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

read_db $::env(RESULTS_DIR)/6_final.odb
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

# worst slack of each check at each corner, in ns
set path $::env(REPORTS_DIR)/6_slacks.txt
set lines {}
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  foreach {check side} {setup max hold min} {
    set slack [sta::worst_slack_scene $scene $side]
    # the timer gives 1e30 s where no path is constrained
    if {abs($slack) > 1e-3} {
      error "no constrained $check path at the $corner corner"
    }
    lappend lines [format "%s %s %.4f" $check $corner [expr {$slack * 1e9}]]
  }
}

set report [open $path.tmp w]
puts $report [join $lines \n]
close $report
file rename -force $path.tmp $path
