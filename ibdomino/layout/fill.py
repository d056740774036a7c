"""Filler: rails and the well and implant bands, no device and no tap."""

from ibdomino.layout.row import new_cell


def fill(name, rules, template, sites):
    return new_cell(name, sites, rules, template, kind="CORE SPACER", tapped=False)
