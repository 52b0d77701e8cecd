largest_step_ps = 1
entry = []
