# crossing.toml: the test case with one crossing added
include = "tests/cases/corners/case.toml"

[[corner]]
name = "ss_bcs_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
