kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "delay"
about = "Trigger to output"
figure = "delay.delay_ns"
max = 5

[[spec]]
name = "clamp_pm"
about = "Phase margin"
figure = "clamp.pm_deg"
min = 50

[[spec]]
name = "ton_sigma"
about = "Ton sigma over mean"
figure = "ton_trim.ton_mid_ns"
max = 0.04

[[spec]]
name = "case_vok_mismatch"
about = "Detector threshold, every sample"
figure = "vok.vok_v"
min = 1.3

[[spec]]
name = "model_agree"
about = "Model against transistors"
figure = "model.model_err_pct"
max = 4

[[spec]]
name = "odd_row"
about = "A row of no group"
figure = "odd.count"
max = 0
