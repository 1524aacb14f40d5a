# A test input of docs/budget.py (tests/test_budget.py): two made-up corners a and b.
k = 0.24242
vref = 1.2
window = [4.85, 5.15]
corners = ["a", "b"]

[[mean]]
corner = "a"
iload_ua = 0
vout_mean_v = 5.0

[offset.a]
systematic_mv = 1.0
sigma_mv = 3.0
[offset.b]
systematic_mv = -1.0
sigma_mv = 3.5

[noise.a]
sigma_uv = 400
[noise.b]
sigma_uv = 500

[ratio.a]
sigma_pct = 0.1
[ratio.b]
sigma_pct = 0.12
