"""Rows of gates joined by channel tracks."""
