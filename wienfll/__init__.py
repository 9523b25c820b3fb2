"""Measurement and trim code of the Wien-bridge FLL temperature sensor."""
