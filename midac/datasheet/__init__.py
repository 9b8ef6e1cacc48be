"""Datasheet pages from hand-written sources and signoff's figures."""

from midac.datasheet.error import DatasheetError
from midac.datasheet.page import Directive, Page, write_page
from midac.datasheet.run import Run
from midac.datasheet.schematic import read_schematic
from midac.datasheet.specification import Specification, limit_text, margin
from midac.datasheet.text import cells_text, names_text, number_text, table

__all__ = ["DatasheetError", "Directive", "Page", "Run", "Specification", "cells_text", "limit_text", "margin",
           "names_text", "number_text", "read_schematic", "table", "write_page"]
