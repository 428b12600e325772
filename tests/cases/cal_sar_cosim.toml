include = "signoff/sibling_ota.limits.toml"

[[cell]]
name = "sg13g2_buf_1"

[[bench]]
name = "cosim"
deck = "tests/cases/cal_sar_cosim.sp"

[[bench]]
name = "cosim_pd"
deck = "tests/cases/cal_sar_cosim_pd.sp"
