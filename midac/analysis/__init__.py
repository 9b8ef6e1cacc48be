"""Analysis of extracted netlists and step records."""
