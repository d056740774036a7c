"""ibdomino: skew-tolerant domino cells and test row for IHP SG13G2."""
