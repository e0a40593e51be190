[limits]
arc_error_pct = 5
reference_plain_pct = 25
