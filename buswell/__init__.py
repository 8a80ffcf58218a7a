"""buswell: gdstk layout primitives for IHP SG13G2 1.2 V CMOS, and the blocks built from them."""
