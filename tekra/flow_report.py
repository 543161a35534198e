"""Readers for the reports of the sequencer's OpenROAD flow."""

import math
import re
import xml.etree.ElementTree as ElementTree

SLACK = re.compile(r"^worst slack (max|min) (\S+)$")
ROUTE_DETAIL = re.compile(r"^\s+(srcs|bbox|congestion information|comment)\b")


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ValueError(f"{path}: {error}") from None


def route_violations(path):
    """Violations that detailed routing left, from its -output_drc report."""
    count = 0
    for number, line in enumerate(read(path).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not ROUTE_DETAIL.match(line):
            raise ValueError(f"{path}:{number}: unexpected line {line!r}")
    return count


def klayout_violations(path):
    """Items in a KLayout report database, as (local, density).

    Density rules are told apart by their category's description, which speaks of a density or
    a coverage ratio.
    """
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise ValueError(f"{path}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None or root.find("categories") is None:
        raise ValueError(f"{path}: not a KLayout report database")
    density = set()
    for category in root.iter("category"):
        name = category.findtext("name")
        description = (category.findtext("description") or "").lower()
        if name and ("density" in description or "coverage ratio" in description):
            density.add(name)
    local = chip = 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if not name:
            raise ValueError(f"{path}: an item has no category")
        if name in density:
            chip += 1
        else:
            local += 1
    return local, chip


def corner_slacks(path, corner):
    """Worst setup and hold slack of one corner's timing report, in ns."""
    lines = read(path).splitlines()
    if not lines or lines[0].strip() != f"corner {corner}":
        raise ValueError(f"{path}: does not begin with 'corner {corner}'")
    found = {}
    for line in lines[1:]:
        match = SLACK.match(line.strip())
        if not match:
            continue
        kind, text = match.groups()
        if kind in found:
            raise ValueError(f"{path}: two worst {kind} slacks")
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: worst {kind} slack {text!r} is not a number") from None
        # OpenSTA gives an unconstrained design a slack of about 1e30
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ValueError(f"{path}: worst {kind} slack {text} means no path was timed")
        found[kind] = value
    for kind in ("max", "min"):
        if kind not in found:
            raise ValueError(f"{path}: no worst {kind} slack")
    return found["max"], found["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over the corners, from a {corner: path} dictionary."""
    if not reports:
        raise ValueError("no timing reports")
    setup, hold = zip(*(corner_slacks(path, corner) for corner, path in reports.items()))
    return min(setup), min(hold)
