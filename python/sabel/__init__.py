"""Measurements and host decoder of the Sabel converter."""
