"""Magic layouts drawn from the sizing records: the OTA and the first integrator."""

from sascia.layout.common import LayoutError
from sascia.layout.ota import render_ota

__all__ = ["LayoutError", "render_ota"]
