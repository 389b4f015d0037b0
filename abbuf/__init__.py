"""Abbuf: micropower rail-to-rail buffers for segment-LCD bias levels on IHP SG13G2."""
