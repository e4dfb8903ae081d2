"""Measurements for the Karif receive front end benches."""
