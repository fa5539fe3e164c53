# ==================================================================================================
# __init__.py: measurement code of the benches
# ==================================================================================================
"""Measurement code of godualiffilter's benches: reads what a deck wrote and prints `name = number` figures."""
