"""efslice: double-height complex-gate cells for SKY130."""
