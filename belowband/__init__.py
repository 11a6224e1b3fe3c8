"""Belowband switched-capacitor low-pass filter tools."""
