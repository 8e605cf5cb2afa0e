# EKV parameters of the stand-in nfet, away from the fit's starting point
n = 1.35
vt0_v = 0.42
gamma = 0.4
theta = 0.25
lambda = 0.12
sigma = 0.02
zeta = 0.15
transition = 0.5
weak_offset = 1.0
weak_drain = 1.2
lambda_fall = 0.5
moderate_offset = 0.8
theta_square = 0.05
