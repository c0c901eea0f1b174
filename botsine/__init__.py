"""Sine-shaping feedback DAC of a bandpass continuous-time sigma-delta ADC."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KITS = ("sky130", "sg13g2")


class BotsineError(Exception):
    """An input that the flow cannot use."""
