# limits.toml: corners and rows of the corners test case
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"

[[spec]]
name = "s21"
figure = "sparams.s21_db"
min = 12
unit = "dB"

[[spec]]
name = "s21_mismatch"
figure = "sparams.s21_db"
min = 12
unit = "dB"
samples = 2

[[spec]]
name = "k"
figure = "sparams.k_min"
min = 1

[[spec]]
name = "model_s21"
figure = "model.s21_error_db"
min = -1
max = 1
unit = "dB"
