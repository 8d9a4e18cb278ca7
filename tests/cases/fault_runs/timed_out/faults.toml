[[fault]]
name = "detector_pair_min_width"
patch = "build/timeout/sleep.patch"
fails = "spec:missed_detection/schematic"
