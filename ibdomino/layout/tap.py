"""Well tie: ntap1 and ptap1 under the rails, nothing else."""

from ibdomino.layout.row import new_cell


def tap(name, rules, template, sites):
    return new_cell(name, sites, rules, template, kind="CORE WELLTAP")
