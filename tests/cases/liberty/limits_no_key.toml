# limits file without the kit-median bound
kind = "models"

[limits]
arc_error_pct = 5
