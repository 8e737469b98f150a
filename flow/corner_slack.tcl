# Slack at each corner

# Report setup at the slow corner and hold at the fast corner
# The stock report gives only the worst over both corners.
report_checks -path_delay max -scenes slow -format slack_only -digits 4 \
  > $::env(REPORTS_DIR)/6_setup_slow.rpt
report_checks -path_delay min -scenes fast -format slack_only -digits 4 \
  > $::env(REPORTS_DIR)/6_hold_fast.rpt
