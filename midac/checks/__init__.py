"""Layout checks read from GDS."""
