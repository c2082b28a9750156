"""Hunmira current-sense channel: design scripts."""
