include = "tests/cases/mc/limits.toml"

[[corner]]
name = "tt_025C_1v80"
lib = ["build/kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib"]

[[bench]]
name = "leak"
deck = "signoff/benches/nor4b_2_leakage.sp"

[[spec]]
name = "leak_u"
figure = "leak.leakage_pw"
samples = 30
statistic = "sigma/mean"
stretch = true
corners = ["tt_025C_1v80"]
reason = "a test case"

[[spec]]
name = "leak_mean"
figure = "leak.leakage_pw"
samples = 30
statistic = "mean"
stretch = true
corners = ["tt_025C_1v80"]
reason = "a test case"
