# EKV parameters of the stand-in pfet of good.toml
n = 1.4
vt0_v = 0.45
gamma = 0.45
theta = 0.1
lambda = 0.15
sigma = 0.01
zeta = 0.1
transition = 0.45
weak_offset = 0.5
weak_drain = 1.5
lambda_fall = 0.3
moderate_offset = 0.8
theta_square = 0.1
cox_f_um2 = 6e-15
cov_f_um = 1e-16
charge_scale = 1.0
