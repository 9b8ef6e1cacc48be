"""Tables of the run's report."""

from midac.analysis.figures import finite
from midac.datasheet.error import DatasheetError
from midac.datasheet.text import table


# DRC, LVS, wiring and area from the run's report
def cells(page, directive):
    if not directive.arguments:
        raise DatasheetError(f"{page.source}: cells names no cell")
    report = page.run.report
    checks, figures = report.get("checks", {}), report.get("figures", {})
    lines = []
    for cell in directive.arguments:
        line = [f"``{cell}``"]
        for check in ("drc", "lvs"):
            items = [item for item in checks.get(check, {}).get("items", []) if item.get("name") == cell]
            if len(items) != 1:
                raise DatasheetError(f"the report holds no {check} item for {cell}")
            item = items[0]
            if item.get("status") == "pass":
                line.append("clean" if check == "drc" else item.get("text", ""))
            else:
                line.append(f"fails: {item.get('text', '')}")
        for figure, digits, unit in (("wiring_fF", 1, "fF"), ("area_um2", 1, "um2")):
            key = f"{cell}.{figure}"
            if key not in figures:
                raise DatasheetError(f"the report holds no {key}")
            value = finite(str(figures[key]), f"report {key}", DatasheetError)
            line.append(f"{value:.{digits}f} {unit}")
        lines.append(line)
    sentence = f"DRC, LVS and extraction by ``{page.run.command(page.specification.config)}``:"
    return sentence + "\n\n" + table(["Cell", "DRC", "LVS", "Wiring capacitance", "Area"], lines)


KINDS = (cells,)
