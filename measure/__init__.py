# =============================================================================
# measure/__init__.py  Counting, fitting and figures for the benches
# =============================================================================
"""Measurement code behind the vco_adc benches."""

class MeasureError(Exception):
    """A waveform or table that cannot give a figure."""
