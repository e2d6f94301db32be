"""Sciburst behavioural model and its bench (signoff command bench `model`)."""
