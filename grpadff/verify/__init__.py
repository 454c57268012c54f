"""Checks written apart from the characterizer: what a library user runs to trust the views."""
