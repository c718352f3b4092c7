"""Cell views."""
