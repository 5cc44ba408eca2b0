kind = "models"

[[corner]]
name = "tt"

[[spec]]
name = "ton_typ"
about = "Ton error, mid code"
figure = "ton.ton_err_pct"
min = -5
max = 5

[[spec]]
name = "ton_sigma"
about = "Ton sigma over mean"
figure = "ton_trim.ton_mid_ns"
max = 0.04
