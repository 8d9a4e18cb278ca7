"""The study of the detector's CS, CC0 and T_SEL: the paper's figures 7 and 8 at this node, and the crossings."""
