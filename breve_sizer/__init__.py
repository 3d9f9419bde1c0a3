"""Sizing, rendering and measurement for the current-mode full-wave rectifier on SKY130."""

__version__ = "0.1.0"
