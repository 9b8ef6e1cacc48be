"""Directive kinds of a datasheet source."""

from midac.datasheet.kinds import configuration, figures, layout, report, results, schematics

# Each kind's writer, found by the directive's name, which is the writer's own
KINDS = {write.__name__: write for module in (configuration, schematics, report, figures, layout, results)
         for write in module.KINDS}
