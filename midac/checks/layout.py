"""Layout checks of the obligations list."""

from midac.checks import centroid, guard_ring
from midac.checks.obligations import LAYOUT, OBLIGATIONS, ObligationError, read


def run(obligations=OBLIGATIONS, pattern=LAYOUT, report=print):
    """Check every array and ring of the obligations, a line each and one summary; returns the exit code."""
    try:
        listed = read(obligations)
    except ObligationError as error:
        report(f"midac: check-layout FAIL: {error}")
        return 2

    # Check arrays, then rings
    results, parts = [], []
    checks = ((listed.arrays, centroid.check_array, centroid), (listed.rings, guard_ring.check_ring, guard_ring))
    for entries, check, module in checks:
        if not entries:
            continue
        checked = [check(entry, pattern) for entry in entries]
        for result in checked:
            report(module.line(result))
        results += checked
        parts.append(module.summary(checked))

    # Report both in one line
    states = {result.state for result in results}
    verdict = "PASS" if states == {"pass"} else "FAIL"
    report(f"midac: check-layout {verdict}: {'; '.join(parts)}")
    if "unreadable" in states:
        return 2
    return 0 if verdict == "PASS" else 1
