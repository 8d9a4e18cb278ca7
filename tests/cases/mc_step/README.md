# A write that a coarse step flips

The netlist and the header are those that `signoff run signoff/nbl_slice.toml --only spec` on
commit 5e3801e gave mc_write's sample 2 at tt -40 C on 2026-12-22 at 20:57 UTC, in the slice's order
before mc_write wrote its unreached cells last. The header's model folder is written as `{models}`, which the test fills from PDK_ROOT.

In this sample the unassisted write of data 0 at VWL with the driven pass gate's threshold raised by
0.24 V fails at the bench's 50 ps step and flips at 100 ps, which moved the failing pass-gate stress
from 0.24 to 0.25 V. tests/test_mc_step.py runs that write at the bench's settings, where it must
fail, and at 100 ps, where it must flip, so that the case keeps telling the two apart.

| file | made by |
|---|---|
| cells.spice | signoff, copied unchanged from the sample's run folder |
| header.spice | signoff, with the kit's model folder replaced by `{models}` |
