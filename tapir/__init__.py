"""Measurement code for the tapir capacitance-to-frequency converter."""
