# Two groups' output deviations from the nominal output over four copies, in V
nominal = 1.2
a = [0.001, -0.002, 0.0005, 0.0015]
b = [-0.0005, 0.001, 0.002, -0.001]
