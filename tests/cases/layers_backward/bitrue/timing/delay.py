# Delay bench

LOAD = 10e-15
