"""Measurement, table search and model code for ramvsum."""
