"""midac: matched layout primitives for SKY130."""
