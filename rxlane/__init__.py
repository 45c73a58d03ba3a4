"""Measurement and bench support code for the receive lane."""
