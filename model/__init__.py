"""Behavioural model of the caber-read sense channel."""
