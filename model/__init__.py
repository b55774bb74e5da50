"""Behavioural side of sdm: the ideal loop and the measurements the project makes (SNDR, weighted mean)."""
