# Metrics of the final step
# The flow skips the metrics reports of the earlier steps, which the flow bench doesn't read, and
# turns them on again here for 6_finish.rpt and the final metrics.
set ::env(SKIP_REPORT_METRICS) 0
