"""Blocks assembled from the primitives."""
