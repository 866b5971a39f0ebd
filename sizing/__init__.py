"""Sizing tool and netlist writers of the phase ADC front end."""

# LAYERS
# Lowest first. A module imports from its own layer or below, at the top of the file.
LAYERS = (
    ("sizes", ("cells", "sizes", "placement")),
    ("tables", ("tables",)),
    ("kit header", ("kit_header",)),
    ("decks", ("decks",)),
    ("netlists", ("schematic", "netlist", "spice", "trackhold_circuits")),
    ("statistics, records and runs", ("stats", "records", "runner", "signoff_run")),
    ("characterisation", ("characterisation", "gmid_tables", "mismatch_tables", "mim_tables", "switch_tables",
                          "trackhold_tables")),
    ("models and searches", ("phase_loop", "comparator_coupling", "comparator_model", "capdac_model", "targets", "comparator_search",
                             "capdac_search", "select_patterns", "trackhold_search")),
    ("checks", ("table_checks", "montecarlo_runs", "offset_montecarlo", "level_montecarlo", "comparator_benches",
                "brute_force", "capdac_brute_force", "cdac_strays", "conversion_bench", "flip_ratio", "crossings",
                "trackhold_hold", "trackhold_match", "track_bench")),
    ("reports and command lines", ("plots", "comparator_report", "capdac_report", "comparator", "capdac",
                                   "montecarlo", "characterise", "datasheet",
                                   "trackhold_report", "trackhold")),
)
