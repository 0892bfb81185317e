# Hand-set codes for the behavioural stand-ins (make lane-behavioural), never for the transistor lane.
# They are the first lane's pick from the tt small-signal pulse response, with its DAC step.
ctle = 8
thr_p = -15
thr_m = 15
thr_e = 59
trim_p = 0
trim_m = 0
trim_e = 0
thr_step_mv = 1.82
aperture_ps = 0.0
