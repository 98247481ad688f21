"""Magic layouts drawn from the sizing records: the OTA and the first integrator."""

from sascia.layout.common import LayoutError
from sascia.layout.integrator1 import render_integrator1
from sascia.layout.ota import render_ota

__all__ = ["LayoutError", "render_integrator1", "render_ota"]
