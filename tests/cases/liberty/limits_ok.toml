# limits file with the kit-median bound
[other]
reference_extracted_pct = 99

[limits]
reference_extracted_pct = 10
