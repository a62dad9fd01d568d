# Sourced by the stock flow at the end of its final report (POST_FINAL_REPORT_TCL, flow/config.mk), in the session
# that timed the routed design on its extracted parasitics. Writes for tilehop/bench/flow.py:
#   6_tilehop.rpt   each corner's worst setup and hold slack by path group, and the placement check's result
#   6_tilehop.sdc   the constraints as the timer holds them (write_sdc), where the derate it applied is read back
#   6_placement.json  the placement check's violations (written by check_placement only when it finds some)
set rpt $::env(REPORTS_DIR)/6_tilehop.rpt
set placement $::env(REPORTS_DIR)/6_placement.json
file delete -force $rpt $placement
foreach corner $::env(CORNERS) {
  foreach {kind delay} {setup max hold min} {
    set f [open $rpt a]
    puts $f "== slack $corner $kind"
    close $f
    report_checks -scenes $corner -path_delay $delay -format slack_only >> $rpt
  }
}
set failed [catch { check_placement -verbose -report_file_name $placement } message]
set f [open $rpt a]
puts $f "== placement_check_failed $failed"
close $f
write_sdc -no_timestamp $::env(REPORTS_DIR)/6_tilehop.sdc
