"""Inura, adaptive gate bias sizing and calibration."""
