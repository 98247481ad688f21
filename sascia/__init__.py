"""Sizing Assistant for Switched-Capacitor Integrators and ADCs."""

__version__ = "0.1.0"
