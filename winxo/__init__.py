"""Winxo measurement and search code."""
