# Rule table

PITCH = 0.48
