"""Measurement and support code of abeam-coreclock."""
