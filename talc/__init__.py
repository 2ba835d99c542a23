"""Measurement and bench code for the TALC capacitive-sensor front end."""
