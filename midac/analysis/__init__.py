"""Analysis of extracted netlists."""
