"""Retargeter."""
