include = "signoff/fastpole.limits.toml"

[[spec]]
name = "input_current"
figure = "noise.ix_pa"
min = -2
max = 2
unit = "pA"
about = "Current into x"

[[bench]]
name = "gain"
deck = "benches/gain.sp"

[[bench]]
name = "pole_slow"
deck = "benches/pole_slow.sp"

[[bench]]
name = "pole_fast"
deck = "benches/pole_fast.sp"

[[bench]]
name = "recovery_fast"
deck = "benches/recovery_fast.sp"

[[bench]]
name = "protocol"
deck = "benches/protocol.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "psrr_hf"
deck = "benches/psrr_hf.sp"

[[bench]]
name = "seq_bench"
command = "make seq_bench"
no_corners = "test case"
