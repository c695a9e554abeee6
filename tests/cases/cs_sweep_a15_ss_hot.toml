# Settling bench at ss_hot on A15 (designs/int1_sky130.toml, MIM 1.06885 pF), from
# python3 -m bigcopier cs-sweep designs/int1_sky130.toml --pf 0.45 0.55 0.65 0.7785 0.81 0.9 0.93 0.96 1 1.06885 1.25
# The track slopes are the means of the pair's slope over each copier's fast track phase.
window_ns = 234.140625

[copier1]
error_pct = -0.44541
slope_us = 24.18281
storage_pf = 1.26137
track_slope_us = 26.905306

[copier2]
error_pct = -0.47087
slope_us = 24.31479
storage_pf = 1.25618
track_slope_us = 26.960071
