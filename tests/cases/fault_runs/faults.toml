[[fault]]
name = "guard_ring_broken"
patch = "tests/faults/guard_ring_broken.patch"
build = "make slice"
command = "make check-rings"
says = "broken build/gds/"

[[fault]]
name = "spacing_cut"
patch = "tests/faults/spacing_cut.patch"
build = "make slice"
fails = "drc"

[[fault]]
name = "detector_pair_min_width"
patch = "tests/faults/detector_pair_min_width.patch"
fails = "spec:missed_detection/schematic"

[[fault]]
name = "generator_cap_halved"
patch = "tests/faults/generator_cap_halved.patch"
fails = "spec:nbl_level/schematic"
