"""Configuration and run sentence."""

from midac.datasheet.error import DatasheetError
from midac.datasheet.specification import Specification


# Configuration
def config(page, directive):
    if len(directive.arguments) != 1:
        raise DatasheetError(f"{page.source}: config takes one path")
    page.specification = Specification(directive.arguments[0], page.root)
    page.run.check(page.specification, page.root)
    return ""


def source(page, directive):
    return page.SOURCE_MARK


KINDS = (config, source)
