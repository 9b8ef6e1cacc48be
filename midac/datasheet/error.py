"""Datasheet writer's refusal."""


class DatasheetError(Exception):
    """A source, a figure or a cell that a page cannot be written from."""
