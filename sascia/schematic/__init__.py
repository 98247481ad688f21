"""xschem schematics and benches written from the sizing records."""

from sascia.schematic.benches import LOAD_PARTS, render_benches
from sascia.schematic.common import SchematicError, number
from sascia.schematic.integrator1 import render_integrator1
from sascia.schematic.integrator_benches import render_integrator_benches
from sascia.schematic.ktc_bench import render_ktc_bench
from sascia.schematic.ota import render_ota
from sascia.schematic.sndr import render_sndr

__all__ = ["LOAD_PARTS", "SchematicError", "number", "render_benches", "render_integrator1", "render_integrator_benches",
           "render_ktc_bench", "render_ota", "render_sndr"]
