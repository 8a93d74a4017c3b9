CASE_VARIABLE = "LAITRA_MODEL_CASE"
SAMPLE_KEYS = ("time_s", "lock", "state", "band", "trim", "vctrl_v", "temp_c", "dac", "track_end")
COLD_C, HOT_C = -40.0, 125.0
