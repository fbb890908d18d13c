"""Flow report readers"""

import json
import re

CORNERS = ("slow", "fast")
CLOCK_GROUPS = ("ref_clk", "clk_div2")
GROUP_KINDS = {"setup": "max_delay/setup", "hold": "min_delay/hold"}
ROUTE_METRIC = "detailedroute__route__drc_errors"

HEADING = re.compile(r"^=+\n(?P<title>[^\n]+)\n-+$", re.M)
GROUP = re.compile(r"^(?P<kind>max_delay/setup|min_delay/hold) group (?P<name>\S.*)$")
ENDPOINT = re.compile(r"^\S.*\s(?P<slack>-?\d+\.\d+)\s+\((?P<verdict>MET|VIOLATED)\)$")
TABLE_LINES = re.compile(r"^(Required\s+Actual|Endpoint\s+Delay\s+Delay\s+Slack|-+)$")


class FlowReportError(Exception):
    """A flow report that is missing, cut or garbled."""


def sections(text):
    """Bodies of a report's sections, by title."""
    found = {}
    headings = list(HEADING.finditer(text))
    for index, heading in enumerate(headings):
        end = headings[index + 1].start() if index + 1 < len(headings) else len(text)
        title = heading.group("title").strip()
        if title in found:
            raise FlowReportError(f"section '{title}' appears twice")
        found[title] = text[heading.end():end]
    return found


def group_slacks(body, check):
    """Worst slack of each path group in one corner's endpoint listing."""
    slacks = {}
    group = None
    for line in body.splitlines():
        line = line.strip()
        if not line or TABLE_LINES.match(line):
            continue

        # a path group starts
        match = GROUP.match(line)
        if match:
            if match.group("kind") != GROUP_KINDS[check]:
                raise FlowReportError(f"{match.group('kind')} group in the {check} listing")
            group = match.group("name")
            if group in slacks:
                raise FlowReportError(f"path group {group} listed twice")
            slacks[group] = None
            continue

        # its worst endpoint
        match = ENDPOINT.match(line)
        if not match or group is None:
            raise FlowReportError(f"unparsed line in the {check} listing: {line}")
        if slacks[group] is not None:
            raise FlowReportError(f"path group {group} has more than one endpoint")
        slack = float(match.group("slack"))
        if (slack < 0) != (match.group("verdict") == "VIOLATED"):
            raise FlowReportError(f"slack and verdict disagree: {line}")
        slacks[group] = slack

    empty = [name for name, slack in slacks.items() if slack is None]
    if empty:
        raise FlowReportError(f"path group {empty[0]} has no endpoint in the {check} listing")
    return slacks


def corner_slacks(text, corners=CORNERS, clock_groups=CLOCK_GROUPS):
    """Worst setup and hold slack at each corner, in ns, from the corner report."""
    found = sections(text)
    slacks = {}
    for corner in corners:
        for check in GROUP_KINDS:
            title = f"corner {corner} {check}"
            if title not in found:
                raise FlowReportError(f"no section '{title}'")
            groups = group_slacks(found[title], check)
            missing = [name for name in clock_groups if name not in groups]
            if missing:
                raise FlowReportError(f"no {missing[0]} path group in section '{title}'")
            slacks[corner, check] = min(groups.values())
    return slacks


def constraint_gaps(text):
    """Lines that check_setup wrote, each naming a gap in the constraints."""
    found = sections(text)
    if "check_setup" not in found:
        raise FlowReportError("no section 'check_setup'")
    return [line for line in found["check_setup"].splitlines() if line.strip()]


def route_violations(text):
    """Violations left by the detailed router, from its metrics file."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_METRIC not in metrics:
        raise FlowReportError(f"route metrics have no {ROUTE_METRIC}")
    count = metrics[ROUTE_METRIC]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowReportError(f"{ROUTE_METRIC} is not a count: {count!r}")
    return count
