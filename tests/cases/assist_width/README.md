# A detector whose assist SEL's close cuts short

detector_reset_by_sel.spice is netlist/detector.spice of commit 375e81e, copied with
`git show 375e81e:netlist/detector.spice`. Its MN0 is gated by the inverse of SEL alone, so SEL's close
resets OUT and NEGEN_B rises about 0.5 ns later, whether or not the assist has run its width (design
review V2).

tests/test_leaf_benches.py runs benches/leaf_assist.sp with this detector in place of the slice's. The
deck's late detection comes about 0.2 ns before SEL closes, and with this detector its assist is
about 15 % shorter than the early one's and NEGEN_B is high again before ODEN falls, so the deck must
fail. With the slice's detector it must pass.
