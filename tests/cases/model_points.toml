# The model-check points: (V, T) where the unified logical-effort model's own delay D is compared with direct runs of
# the verification bench (hilo_corner/verify/model_check.py). None lies on a training supply or temperature of any
# sample under config/. Per pulling device and region, one colder than -20 C and one hotter than 90 C where the region
# exists in the fitted range there (the hvt pull-up has no weak region above 90 C: its weak/moderate boundary is below
# 0.40 V), and one inside each boundary's blend band (tests/test_model_check.py holds the set to this on the build).
points = [
  [0.465, -33.0],  # weak, both devices, cold
  [0.405, 107.0],  # weak pull-down, hot (the pull-up is moderate there)
  [0.73, -33.0],   # moderate, both, cold
  [0.68, 107.0],   # moderate, both, hot
  [1.62, -33.0],   # strong, both, cold
  [1.62, 107.0],   # strong, both, hot
  [1.3, -37.0],    # strong, both, cold, nearer its boundary
  [1.15, 115.0],   # strong, both, hot, nearer its boundary
  [0.49, 20.0],    # the pull-down's weak/moderate band
  [0.42, 20.0],    # the pull-up's weak/moderate band
  [0.92, 20.0],    # the pull-down's moderate/strong band
  [1.04, 20.0],    # the pull-up's moderate/strong band
]
