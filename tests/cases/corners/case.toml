# case.toml: one bench over the test case's corners
include = "tests/cases/corners/limits.toml"

[[bench]]
name = "sparams"
deck = "benches/sparams.sp"
post = "python3 -m nookcoil.post sparams"
